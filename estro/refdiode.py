# ------------------------------------------------------------------------------
# refdiode.py  Finger size of the reference diode
# ------------------------------------------------------------------------------
"""Sweeps the diode's finger width and length with the drawn natives of estro_ref.

For each finger size the count that puts VREF nearest 0.480 V at tt, 27 C and
code 8 is found, then VREF is read at tt, ss and ff over -40, 27 and 85 C and
over mismatch (one deck of copies at tt, 27 C).

Usage: python3 -m estro.refdiode [OUTDIR] [--jobs N]
"""
import argparse
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import reftrim, spice

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parent.parent
FINGER_WIDTHS = (0.45, 0.6, 1.0, 1.5, 2.0)
FINGER_LENGTHS = (0.15, 0.18, 0.2, 0.25, 0.35, 0.5)
TARGET_V = 0.480
DRAIN_V = 1.14
VCORE = 1.8
CODE = 8
TEMPS = (-40, 27, 85)
PROCESSES = ("tt", "ss", "ff")
SAMPLES = 32


def cell(width, length, count):
    """estro_ref as drawn, with its diode replaced."""
    text = (ROOT / "cells/estro_ref.spice").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("xdio")]
    end = lines.index(".ends estro_ref")
    diode = reftrim.fingers("xdio", "VREF", "VREF", "VSS", "VSS", "sky130_fd_pr__nfet_01v8",
                            width * count, count, length)
    return "\n".join(lines[:end] + diode + lines[end:]) + "\n"


def deck(width, length, count, section, temp, copies=1):
    segments = " ".join(["vcore"] * CODE + ["0"] * (15 - CODE))
    lines = [f"* reference diode {width}/{length} x {count}", spice.model_lines(section).strip(),
             cell(width, length, count), f".temp {temp}", f"vdrain vdrain 0 dc {DRAIN_V}",
             f"vcore vcore 0 dc {VCORE}"]
    lines += [f"x{copy} 0 0 vref{copy} {segments} vdrain estro_ref" for copy in range(copies)]
    saved = " ".join(f"v(vref{copy})" for copy in range(copies))
    return "\n".join(lines + [".control", "op", f"print {saved}", ".endc", ".end", ""])


def vrefs(folder, width, length, count, section="tt", temp=27, copies=1):
    name = f"d{width}_{length}_{count}_{section}_{temp}"
    log = spice.run(deck(width, length, count, section, temp, copies), folder, name)
    values = [float(value) for value in re.findall(r"^v\(vref\d+\) = (\S+)", log, re.M)]
    if len(values) != copies:
        raise spice.SimulationError(f"{name}: {len(values)} of {copies} values read")
    return values


def count_for_target(folder, width, length):
    """Smallest bracket of counts around the target, by bisection on a doubling bracket."""
    seen = {}

    def value(count):
        if count not in seen:
            seen[count] = vrefs(folder, width, length, count)[0]
        return seen[count]

    low, high = 1, 2
    while value(high) > TARGET_V:
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if value(middle) > TARGET_V else (low, middle)
    return min((low, high), key=lambda count: abs(value(count) - TARGET_V))


def row(folder, width, length):
    folder = Path(folder) / f"w{width}_l{length}"
    count = count_for_target(folder, width, length)
    result = {"width": width, "length": length, "count": count}
    for section in PROCESSES:
        for temp in TEMPS:
            result[f"{section}_{temp}"] = vrefs(folder, width, length, count, section, temp)[0]
    samples = vrefs(folder, width, length, count, "tt_mm", 27, SAMPLES)
    result["mm_mean"] = statistics.mean(samples)
    result["mm_sigma"] = statistics.stdev(samples)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default="build/refdiode")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    sizes = [(width, length) for width in FINGER_WIDTHS for length in FINGER_LENGTHS]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        rows = list(pool.map(lambda size: row(arguments.folder, *size), sizes))

    # table in mV, temperature drift from 27 C
    print("   W      L  count   tt 27   ss 27   ff 27   tt -40/85     ss -40/85     ff -40/85     mismatch mean, sigma")
    for result in rows:
        drift = "  ".join(f"{1000 * (result[f'{p}_-40'] - result[f'{p}_27']):+6.1f}/"
                          f"{1000 * (result[f'{p}_85'] - result[f'{p}_27']):+5.1f}" for p in PROCESSES)
        print(f"{result['width']:5.2f}  {result['length']:5.2f}  {result['count']:5d}  "
              f"{1000 * result['tt_27']:6.1f}  {1000 * result['ss_27']:6.1f}  {1000 * result['ff_27']:6.1f}  "
              f"{drift}  {1000 * result['mm_mean']:6.1f}, {1000 * result['mm_sigma']:4.2f}")


if __name__ == "__main__":
    main()
