# ------------------------------------------------------------------------------
# vzero.py  Zero-TC voltage of the native and diode pair
# ------------------------------------------------------------------------------
"""Sweeps the width ratio of the two-transistor reference and finds its zero-TC point.

Usage: python3 -m estro.vzero [OUTDIR] [--jobs N] [--quick]
"""
import argparse
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------
PROCESSES = ("tt", "ss", "ff")
BODIES = ("vss", "source")
NATIVE_LENGTHS = (0.9, 2.0, 4.0, 8.0)
DIODE_LENGTHS = (0.15, 0.3, 0.5, 1.0)
FINGER_WIDTHS = (0.45, 0.5, 1.0, 4.0)
NATIVE_FINGERS = 8
DIODE_FINGERS = (1, 2, 3, 4, 6, 8, 11, 16, 23, 32, 45, 64, 90, 128, 181, 256)
DRAIN_V = 1.2
TEMP_START, TEMP_STOP, TEMP_STEP = -40, 85, 1
REPORT_TEMP = 27


def junction(width):
    return (f"ad={0.29 * width:.4f} as={0.29 * width:.4f} "
            f"pd={2 * (width + 0.29):.4f} ps={2 * (width + 0.29):.4f}")


def lengths(quick):
    natives = NATIVE_LENGTHS[:1] if quick else NATIVE_LENGTHS
    diodes = DIODE_LENGTHS[:2] if quick else DIODE_LENGTHS
    return [(native, diode) for native in natives for diode in diodes]


def pairs(native, diode):
    """Finger-width groups of one length pair; narrow fingers move both thresholds."""
    return [(native, diode, native_finger, diode_finger)
            for native_finger in FINGER_WIDTHS for diode_finger in FINGER_WIDTHS]


def ratios(native_finger, diode_finger):
    return [count * diode_finger / (NATIVE_FINGERS * native_finger) for count in DIODE_FINGERS]


def deck(process, body, native_length, diode_length, name):
    lines = [
        f"* zero-TC sweep of the reference pair, {process}, native body on {body}",
        spice.model_lines(process).strip(),
        f"vdrain vdrain 0 dc {DRAIN_V}",
    ]
    nodes = []
    for group, (native, diode, native_finger, diode_finger) in enumerate(pairs(native_length, diode_length)):
        native_width = NATIVE_FINGERS * native_finger
        for index, count in enumerate(DIODE_FINGERS):
            node = f"r{group}_{index}"
            width = count * diode_finger
            well = node if body == "source" else "0"
            lines.append(f"xn{group}_{index} vdrain {node} {node} {well} sky130_fd_pr__nfet_05v0_nvt "
                         f"w={native_width} l={native} nf={NATIVE_FINGERS} {junction(native_width)}")
            lines.append(f"xd{group}_{index} {node} {node} 0 0 sky130_fd_pr__nfet_01v8 "
                         f"w={width:.4f} l={diode} nf={count} {junction(width)}")
            nodes.append(node)
    saved = " ".join(f"v({node})" for node in nodes)
    lines += [
        f".dc temp {TEMP_START} {TEMP_STOP} {TEMP_STEP}",
        ".control",
        f"save {saved}",
        "run",
        f"wrdata {name}.txt {saved}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Zero-TC point
# ------------------------------------------------------------------------------
def temperature_index(temp):
    return int(round((temp - TEMP_START) / TEMP_STEP))


def zero_tc(curves, ratio_list):
    """Width ratio, V0 at the report temperature and bow for one length pair.

    curves holds one list of VREF against temperature per ratio. The zero-TC point is where
    VREF(-40 C) equals VREF(85 C), found by linear interpolation in ln(ratio); without a
    sign change the flattest ratio is returned and flagged.
    """
    cold, hot, report = 0, temperature_index(TEMP_STOP), temperature_index(REPORT_TEMP)
    drift = [curve[hot] - curve[cold] for curve in curves]
    for index in range(len(drift) - 1):
        if drift[index] == 0 or drift[index] * drift[index + 1] < 0:
            share = drift[index] / (drift[index] - drift[index + 1])
            logs = [math.log(ratio_list[index]), math.log(ratio_list[index + 1])]
            ratio = math.exp(logs[0] + share * (logs[1] - logs[0]))
            mixed = [a + share * (b - a) for a, b in zip(curves[index], curves[index + 1])]
            bow = max(mixed) - min(mixed)
            return ratio, mixed[report], mixed[cold], bow, "zero-TC"
    index = min(range(len(drift)), key=lambda number: abs(drift[number]))
    curve = curves[index]
    return ratio_list[index], curve[report], curve[cold], max(curve) - min(curve), "flattest"


def sweep(process, body, native_length, diode_length, folder):
    """One deck a length pair, because every kit instance carries its own model bins."""
    name = f"v0_{process}_{body}_ln{native_length}_ld{diode_length}"
    spice.run(deck(process, body, native_length, diode_length, name), folder, name)
    rows = spice.read_columns(Path(folder) / f"{name}.txt")
    count = len(DIODE_FINGERS)
    results = []
    for group, (native, diode, native_finger, diode_finger) in enumerate(pairs(native_length, diode_length)):
        curves = []
        for index in range(count):
            column = 2 * (group * count + index) + 1
            curves.append([row[column] for row in rows])
        ratio, v0, cold, bow, kind = zero_tc(curves, ratios(native_finger, diode_finger))
        results.append((process, body, native, diode, native_finger, diode_finger,
                        ratio, v0, cold, bow, kind))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default="build/ref")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--quick", action="store_true")
    arguments = parser.parse_args()
    tasks = [(process, body, native, diode) for process in PROCESSES for body in BODIES
             for native, diode in lengths(arguments.quick)]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        tables = list(pool.map(lambda task: sweep(*task, arguments.folder), tasks))

    header = ("process", "body", "l_native_um", "l_diode_um", "finger_native_um", "finger_diode_um",
              "wd_over_wn", "v0_v", "v_m40c_v", "bow_mv", "point")
    lines = [",".join(header)]
    for table in tables:
        for process, body, native, diode, native_finger, diode_finger, ratio, v0, cold, bow, kind in table:
            lines.append(f"{process},{body},{native},{diode},{native_finger},{diode_finger},{ratio:.3f},"
                         f"{v0:.4f},{cold:.4f},{1000 * bow:.2f},{kind}")
    out = Path(arguments.folder) / "v0_table.csv"
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
