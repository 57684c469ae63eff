# ------------------------------------------------------------------------------
# reftrim.py  Trim segment widths of the reference
# ------------------------------------------------------------------------------
"""Sizes the fixed part and the fifteen unary segments of the reference native.

Usage: python3 -m estro.reftrim [OUTDIR] [--passes N]

The widths start from a geometric law and are corrected by simulation at tt and
27 C until every code sits on a straight line of STEP_V per code through code 8.
The script prints the device lines of the segments and their switches, and the
VREF of every code at tt, ss and ff.
"""
import argparse
import math
from pathlib import Path

from . import spice

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
CODES = 16
CENTRE_CODE = 8
WIDTH_CODE8 = 10.5         # native width at code 8 (um)
STEP_V = 0.0048            # VREF step per code
SLOPE_V = 0.0345           # first guess of dVREF/d ln(W)
FINGER_TARGET = 0.5        # segment fingers 0.5 to 1 um before correction
FINGER_MIN = 0.45
FIXED_FINGER = 0.48
NATIVE_L = 0.9
SWITCH_RATIO = 4.0         # switch width over segment width
SWITCH_MIN = 0.42
SWITCH_L = 0.5
DRAIN_V = 1.14
CORNERS = {"tt": (27, 1.8), "ss": (-40, 1.62), "ff": (85, 1.98)}


def junction(width, fingers):
    return (f"ad={0.29 * width:.4f} as={0.29 * width:.4f} "
            f"pd={2 * (width + 0.29 * fingers):.3f} ps={2 * (width + 0.29 * fingers):.3f}")


def ideal_widths(ratio):
    """Cumulative native width for codes 0 to 15."""
    return [WIDTH_CODE8 * ratio ** (code - CENTRE_CODE) for code in range(CODES)]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def finger_counts(cumulative):
    """Finger count of each segment, fixed before the widths are corrected."""
    fixed = max(1, math.floor(cumulative[0] / FIXED_FINGER))
    return [fixed] + [max(1, math.floor((high - low) / FINGER_TARGET))
                      for low, high in zip(cumulative, cumulative[1:])]


def segment_lines(cumulative, counts):
    fixed = cumulative[0]
    fixed_fingers = counts[0]
    if fixed / fixed_fingers < FINGER_MIN - 1e-9:
        raise ValueError(f"fixed part of {fixed:.3f} um is under the {FINGER_MIN} um finger")
    lines = [f"xnat0  VDRAIN VREF VREF   VREF sky130_fd_pr__nfet_05v0_nvt w={fixed:.3f} l={NATIVE_L} "
             f"nf={fixed_fingers} {junction(fixed, fixed_fingers)}"]
    switches = []
    for code in range(1, CODES):
        width = cumulative[code] - cumulative[code - 1]
        count = counts[code]
        if width / count < FINGER_MIN - 1e-9:
            raise ValueError(f"segment {code} of {width:.3f} um is under the {FINGER_MIN} um finger")
        lines.append(f"xnat{code:<3d}VDRAIN VREF src{code:<3d}VREF sky130_fd_pr__nfet_05v0_nvt w={width:.3f} "
                     f"l={NATIVE_L} nf={count} {junction(width, count)}")
        switch = max(SWITCH_MIN, SWITCH_RATIO * width)
        switch_fingers = max(1, math.ceil(switch / 4.0))
        switches.append(f"xsw{code:<4d}src{code:<3d}SEG{code:<3d}VREF VREF sky130_fd_pr__nfet_g5v0d10v5 "
                        f"w={switch:.3f} l={SWITCH_L} nf={switch_fingers} {junction(switch, switch_fingers)}")
    return lines, switches


def cell(cumulative, counts, diode_fingers, name):
    natives, switches = segment_lines(cumulative, counts)
    ports = " ".join(f"SEG{code}" for code in range(1, CODES))
    width = 0.45 * diode_fingers
    return "\n".join([
        f".subckt {name} VDDA VSS VREF {ports} VDRAIN",
        *natives, *switches,
        f"xdio VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 w={width:.3f} l=0.15 nf={diode_fingers} "
        f"{junction(width, diode_fingers)}",
        f".ends {name}", ""])


def deck(process, temp, vcore, cumulative, counts, diode_fingers):
    lines = [f"* trim sizing, {process}", spice.model_lines(process).strip(), f".temp {temp}",
             cell(cumulative, counts, diode_fingers, "trial_ref"),
             f"vdrain vdrain 0 dc {DRAIN_V}", f"vcore vcore 0 dc {vcore}"]
    for code in range(CODES):
        segments = " ".join("vcore" if index <= code else "0" for index in range(1, CODES))
        lines.append(f"x{code} 0 0 vref{code} {segments} vdrain trial_ref")
    saved = " ".join(f"v(vref{code})" for code in range(CODES))
    lines += [".control", "op", f"print {saved}", ".endc", ".end", ""]
    return "\n".join(lines)


def vrefs(process, temp, vcore, cumulative, counts, diode_fingers, folder):
    name = f"trim_{process}_{temp}"
    log = spice.run(deck(process, temp, vcore, cumulative, counts, diode_fingers), folder, name)
    values = {}
    for line in log.splitlines():
        if line.startswith("v(vref"):
            name, value = line.split("=")
            values[int(name.strip()[6:-1])] = float(value)
    if len(values) != CODES:
        raise spice.SimulationError(f"{name}: {len(values)} codes read")
    return [values[code] for code in range(CODES)]


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
def size(folder, passes, diode_fingers):
    cumulative = ideal_widths(math.exp(STEP_V / SLOPE_V))
    counts = finger_counts(cumulative)
    for number in range(passes):
        values = vrefs("tt", 27, 1.8, cumulative, counts, diode_fingers, folder)
        slope = (values[CODES - 1] - values[0]) / math.log(cumulative[CODES - 1] / cumulative[0])
        target = [0.480 + STEP_V * (code - CENTRE_CODE) for code in range(CODES)]
        error = [value - goal for value, goal in zip(values, target)]
        print(f"pass {number}: slope {1000 * slope:.2f} mV, worst error {1000 * max(map(abs, error)):.3f} mV")
        cumulative = [width * math.exp(-miss / slope) for width, miss in zip(cumulative, error)]
        for code in range(1, CODES):
            if cumulative[code] <= cumulative[code - 1]:
                raise ValueError("widths no longer increase")
    return cumulative, counts


def main():
    global SWITCH_RATIO
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default="build/reftrim")
    parser.add_argument("--passes", type=int, default=4)
    parser.add_argument("--diode-fingers", type=int, default=44)
    parser.add_argument("--switch-ratio", type=float, default=4.0)
    arguments = parser.parse_args()
    SWITCH_RATIO = arguments.switch_ratio
    cumulative, counts = size(arguments.folder, arguments.passes, arguments.diode_fingers)
    natives, switches = segment_lines(cumulative, counts)
    print("\n".join(natives + switches))
    print(f"native width at code {CENTRE_CODE}: {cumulative[CENTRE_CODE]:.3f} um")
    for process in CORNERS:
        values = vrefs(process, 27, CORNERS[process][1], cumulative, counts, arguments.diode_fingers,
                       arguments.folder)
        steps = [1000 * (high - low) for low, high in zip(values, values[1:])]
        print(f"{process} 27 C: code8 {values[CENTRE_CODE]:.4f} V, code0 {values[0]:.4f}, code15 {values[-1]:.4f}, "
              f"step {min(steps):.2f} to {max(steps):.2f} mV")

    # switch drop at the corner temperatures, against switches ten times wider
    for process, (temp, vcore) in CORNERS.items():
        values = vrefs(process, temp, vcore, cumulative, counts, arguments.diode_fingers, arguments.folder)
        SWITCH_RATIO = 10 * arguments.switch_ratio
        wide = vrefs(process, temp, vcore, cumulative, counts, arguments.diode_fingers,
                     Path(arguments.folder) / "wide")
        SWITCH_RATIO = arguments.switch_ratio
        drop = [1000 * (high - low) for low, high in zip(values, wide)]
        print(f"{process} {temp} C: code8 {values[CENTRE_CODE]:.4f} V, switch loss {min(drop):.3f} to "
              f"{max(drop):.3f} mV")


if __name__ == "__main__":
    main()
