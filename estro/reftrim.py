# ------------------------------------------------------------------------------
# reftrim.py  Trim segment widths of the reference
# ------------------------------------------------------------------------------
"""Sizes the fixed part and the fifteen trim segments of the reference native.

Usage: python3 -m estro.reftrim [OUTDIR] [--passes N] [--diode-fingers N] [--switch-ratio X] [--step V]
"""
import argparse
import math
from dataclasses import dataclass, replace
from pathlib import Path

from . import spice

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
CODES = 16
CENTRE_CODE = 8
CENTRE_V = 0.480
WIDTH_CODE8 = 10.5         # first guess of the native width at code 8 (um)
STEP_V = 0.0056             # at tt, so that the smallest step at ss and ff is 5.1 mV or more
SLOPE_V = 0.0345           # first guess of dVREF/d ln(W)
FINGER_TARGET = 0.5        # segment fingers 0.5 to 1 um before correction
FINGER_MIN = 0.45
FIXED_FINGER = 0.48
NATIVE_L = 0.9
DIODE_FINGER = 1.0
DIODE_L = 0.18
SWITCH_MIN = 0.42
SWITCH_FINGER_MAX = 4.0
SWITCH_L = 0.5
DRAIN_V = 1.14             # VDRAIN of the bias block at tt, 27 C
CORNERS = {"tt": (27, 1.8), "ss": (-40, 1.62), "ff": (85, 1.98)}


@dataclass(frozen=True)
class Design:
    cumulative: tuple      # native width on at each code (um)
    counts: tuple          # fingers of the fixed part, then of each segment
    diode_fingers: int
    switch_ratio: float    # switch width over segment width


def junction(width, fingers):
    return (f"ad={0.29 * width:.4f} as={0.29 * width:.4f} "
            f"pd={2 * (width + 0.29 * fingers):.3f} ps={2 * (width + 0.29 * fingers):.3f}")


def first_design(diode_fingers, switch_ratio, step=STEP_V):
    """Geometric widths; finger counts are fixed here, so the corrections stay continuous."""
    ratio = math.exp(step / SLOPE_V)
    cumulative = [WIDTH_CODE8 * ratio ** (code - CENTRE_CODE) for code in range(CODES)]
    counts = [max(1, math.floor(cumulative[0] / FIXED_FINGER))]
    counts += [max(1, math.floor((high - low) / FINGER_TARGET)) for low, high in zip(cumulative, cumulative[1:])]
    return Design(tuple(cumulative), tuple(counts), diode_fingers, switch_ratio)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def fingers(name, drain, gate, source, body, model, width, count, length):
    """One instance a finger, as drawn: the kit's corner shifts follow an instance's width."""
    each = width / count
    return [f"{name}_{index} {drain} {gate} {source} {body} {model} w={each:.4f} l={length} nf=1 "
            f"{junction(each, 1)}" for index in range(1, count + 1)]


def device_lines(design):
    widths = [design.cumulative[0]] + [high - low for low, high in zip(design.cumulative, design.cumulative[1:])]
    for code, (width, count) in enumerate(zip(widths, design.counts)):
        if width / count < FINGER_MIN - 1e-9:
            raise ValueError(f"native part {code} of {width:.3f} um in {count} fingers is under {FINGER_MIN} um")
    natives = fingers("xnat0", "VDRAIN", "VREF", "VREF", "VREF", "sky130_fd_pr__nfet_05v0_nvt",
                      widths[0], design.counts[0], NATIVE_L)
    switches = []
    for code in range(1, CODES):
        width, count = widths[code], design.counts[code]
        natives += fingers(f"xnat{code}", "VDRAIN", "VREF", f"src{code}", "VREF", "sky130_fd_pr__nfet_05v0_nvt",
                           width, count, NATIVE_L)
        switch = max(SWITCH_MIN, design.switch_ratio * width)
        count = max(1, math.ceil(switch / SWITCH_FINGER_MAX))
        switches += fingers(f"xsw{code}", f"src{code}", f"SEG{code}", "VREF", "VREF",
                            "sky130_fd_pr__nfet_g5v0d10v5", switch, count, SWITCH_L)
    return natives, switches


def cell(design, name):
    natives, switches = device_lines(design)
    ports = " ".join(f"SEG{code}" for code in range(1, CODES))
    diode = fingers("xdio", "VREF", "VREF", "VSS", "VSS", "sky130_fd_pr__nfet_01v8",
                    DIODE_FINGER * design.diode_fingers, design.diode_fingers, DIODE_L)
    return "\n".join([f".subckt {name} VDDA VSS VREF {ports} VDRAIN", *natives, *switches, *diode,
                      f".ends {name}", ""])


def deck(process, temp, vcore, design):
    lines = [f"* trim sizing, {process}, {temp} C", spice.model_lines(process).strip(), f".temp {temp}",
             cell(design, "trial_ref"), f"vdrain vdrain 0 dc {DRAIN_V}", f"vcore vcore 0 dc {vcore}"]
    for code in range(CODES):
        segments = " ".join("vcore" if index <= code else "0" for index in range(1, CODES))
        lines.append(f"x{code} 0 0 vref{code} {segments} vdrain trial_ref")
    saved = " ".join(f"v(vref{code})" for code in range(CODES))
    lines += [".control", "op", f"print {saved}", ".endc", ".end", ""]
    return "\n".join(lines)


def vrefs(process, temp, vcore, design, folder):
    """VREF of every code, one copy of the cell per code in one deck."""
    name = f"trim_{process}_{temp}"
    log = spice.run(deck(process, temp, vcore, design), folder, name)
    values = {}
    for line in log.splitlines():
        if line.startswith("v(vref"):
            vector, value = line.split("=")
            values[int(vector.strip()[6:-1])] = float(value)
    if len(values) != CODES:
        raise spice.SimulationError(f"{name}: {len(values)} codes read")
    return [values[code] for code in range(CODES)]


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
def size(design, folder, passes, step=STEP_V):
    """Scales each cumulative width by the VREF error over the measured slope, at tt and 27 C."""
    target = [CENTRE_V + step * (code - CENTRE_CODE) for code in range(CODES)]
    for number in range(passes):
        values = vrefs("tt", 27, CORNERS["tt"][1], design, folder)
        slope = (values[-1] - values[0]) / math.log(design.cumulative[-1] / design.cumulative[0])
        error = [value - goal for value, goal in zip(values, target)]
        print(f"pass {number}: slope {1000 * slope:.2f} mV, worst error {1000 * max(map(abs, error)):.3f} mV")
        cumulative = [width * math.exp(-miss / slope) for width, miss in zip(design.cumulative, error)]
        if any(high <= low for low, high in zip(cumulative, cumulative[1:])):
            raise ValueError("widths no longer increase with the code")
        design = replace(design, cumulative=tuple(cumulative))
    return design


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default="build/reftrim")
    parser.add_argument("--passes", type=int, default=5)
    parser.add_argument("--diode-fingers", type=int, default=19)
    parser.add_argument("--switch-ratio", type=float, default=4.0)
    parser.add_argument("--step", type=float, default=STEP_V, help="VREF step a code at tt, 27 C (V)")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)

    design = size(first_design(arguments.diode_fingers, arguments.switch_ratio, arguments.step), folder,
                  arguments.passes, arguments.step)
    natives, switches = device_lines(design)
    print("\n".join(natives + switches))
    print(f"native width at code {CENTRE_CODE}: {design.cumulative[CENTRE_CODE]:.3f} um")

    # steps by corner at the trim temperature
    for process, (_, vcore) in CORNERS.items():
        values = vrefs(process, 27, vcore, design, folder)
        steps = [1000 * (high - low) for low, high in zip(values, values[1:])]
        print(f"{process} 27 C: code8 {values[CENTRE_CODE]:.4f} V, code0 {values[0]:.4f}, "
              f"code15 {values[-1]:.4f}, step {min(steps):.2f} to {max(steps):.2f} mV")

    # switch drop at the corner temperatures, against switches ten times wider
    wide = replace(design, switch_ratio=10 * design.switch_ratio)
    for process, (temp, vcore) in CORNERS.items():
        values = vrefs(process, temp, vcore, design, folder)
        ideal = vrefs(process, temp, vcore, wide, folder / "wide")
        loss = [1000 * (high - low) for low, high in zip(values, ideal)]
        print(f"{process} {temp} C: code8 {values[CENTRE_CODE]:.4f} V, switch loss {min(loss):.3f} to "
              f"{max(loss):.3f} mV")


if __name__ == "__main__":
    main()
