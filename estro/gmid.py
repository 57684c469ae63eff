# ------------------------------------------------------------------------------
# gmid.py  gm/ID tables of the kit devices from ngspice
# ------------------------------------------------------------------------------
"""Writes build/gmid/<device>_<temp>C.csv: gm/ID, ID/W, gm/gds and Vgs against inversion level.

Usage: python3 -m estro.gmid [OUTDIR] [--jobs N]
"""
import argparse
import csv
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice

# ------------------------------------------------------------------------------
# Devices and sweeps
# ------------------------------------------------------------------------------
#  name                 polarity  W(um)  lengths (um)                 Vds    Vgs from, to
DEVICES = {
    "nfet_05v0_nvt":   ("n",      1.0,   (0.9, 2.0, 4.0, 8.0),        1.5,  (-0.4, 2.0)),
    "nfet_01v8":       ("n",      1.0,   (0.15, 0.5, 1.0, 2.0, 4.0),  0.9,  (0.0, 1.8)),
    "pfet_01v8_lvt":   ("p",      1.0,   (0.35, 0.5, 1.0, 2.0, 4.0),  0.9,  (0.0, 1.8)),
    "nfet_g5v0d10v5":  ("n",      1.0,   (0.5, 1.0, 2.0, 4.0, 8.0),   1.65, (0.0, 3.3)),
    "pfet_g5v0d10v5":  ("p",      1.0,   (0.5, 1.0, 2.0, 4.0, 8.0),   1.65, (0.0, 3.3)),
}
TEMPERATURES = (27, -40)
PROCESS = "tt"
STEP = 0.01
BOLTZMANN_OVER_Q = 8.617333e-5
COLUMNS = ["device", "temp_c", "l_um", "vgs", "vds", "id_per_w_a_per_um", "gm_id_per_v", "gm_gds", "ic"]


def deck(device, temp):
    """One device for each length, all on the same gate and drain sweep."""
    polarity, width, lengths, vds, (start, stop) = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    area, perimeter = f"{0.29 * width:.4f}", f"{2 * (width + 0.29):.4f}"
    lines = [
        f"* gm/ID sweep of {device} at {temp} C",
        spice.model_lines(PROCESS).strip(),
        f".temp {temp}",
        f"vd d 0 dc {sign * vds}",
        "vg g 0 dc 0",
    ]
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g 0 0 sky130_fd_pr__{device} w={width} l={length} nf=1 "
                     f"ad={area} as={area} pd={perimeter} ps={perimeter}")
    lines += [f".dc vg {sign * start} {sign * stop} {sign * STEP}", ".control"]
    probes = []
    for index in range(len(lengths)):
        inner = f"@m.xm{index}.msky130_fd_pr__{device}"
        probes.append(f"{inner}[id] {inner}[gm] {inner}[gds]")
    lines += [f"save {' '.join(probes)}", "run"]
    lines += [f"wrdata sweep{index}.txt {probe}" for index, probe in enumerate(probes)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def inversion(gm_id, thermal, slope):
    """EKV inversion coefficient from gm/ID."""
    ratio = 1.0 / (gm_id * slope * thermal)
    if ratio <= 0.5:
        return 0.0
    return max(0.0, ((2.0 * ratio - 1.0) ** 2 - 1.0) / 4.0)


def table(device, temp, folder):
    polarity, width, lengths, vds, (start, _) = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    work = Path(folder) / "work" / f"{device}_{temp}C"
    spice.run(deck(device, temp), work, "sweep")
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    rows = []
    for index, length in enumerate(lengths):
        data = spice.read_columns(work / f"sweep{index}.txt")
        points = []
        for number, row in enumerate(data):
            vgs = start + number * STEP
            drain, gm, gds = abs(row[1]), abs(row[3]), abs(row[5])
            if drain <= 0 or gds <= 0:
                continue
            points.append((vgs, drain, gm / drain, gm / gds))
        if not points:
            raise spice.SimulationError(f"{device} at {temp} C, L {length}: no usable points")
        slope = 1.0 / (thermal * max(point[2] for point in points))
        for vgs, drain, gm_id, gm_gds in points:
            rows.append([device, temp, length, round(vgs, 4), vds, drain / width, gm_id, gm_gds,
                         inversion(gm_id, thermal, slope)])
    out = Path(folder) / f"{device}_{temp}C.csv"
    with open(out, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    Path(arguments.folder).mkdir(parents=True, exist_ok=True)
    tasks = [(device, temp) for device in DEVICES for temp in TEMPERATURES]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        for path in pool.map(lambda task: table(*task, arguments.folder), tasks):
            print(f"wrote {path}")


if __name__ == "__main__":
    main()
