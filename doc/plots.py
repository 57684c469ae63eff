#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  Datasheet plots from the records
# ------------------------------------------------------------------------------
"""Usage: python3 doc/plots.py [--records build/records] [--trim RUN ... --trim-commit HASH] [--model DIR --model-commit HASH]"""
import argparse
import csv
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEVELS = {0: 2.88, 1: 2.64, 2: 2.40, 3: 2.16, 4: 1.92}
CORNERS = ("tt", "ss_cold", "ff_hot")
STYLE = {"tt": ("tab:blue", "o"), "ss_cold": ("tab:green", "s"), "ff_hot": ("tab:red", "^")}
OTHER_TEMPS = [("tab:cyan", "v"), ("tab:purple", "D"), ("tab:olive", "P")]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.M)


class PlotError(RuntimeError):
    pass


def read_csv(path):
    if not path.exists():
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    if not rows:
        raise PlotError(f"{path} holds no row")
    return rows


def axes(title, xlabel, ylabel):
    figure, axis = plt.subplots(figsize=(4.6, 3.1), dpi=100)
    axis.set_title(title, fontsize=9)
    axis.set_xlabel(xlabel, fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.4, alpha=0.5)
    return figure, axis


def save(figure, name, caption):
    lines = textwrap.wrap(caption, 105)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=5.5, color="0.35")
    figure.tight_layout(rect=(0, 0.02 + 0.025 * len(lines), 1, 1))
    path = ROOT / "doc" / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


# ------------------------------------------------------------------------------
# Trip against temperature
# ------------------------------------------------------------------------------
def trim_points(runs):
    """{(corner, level): [(temp, error %)]} from the trim runs' folders."""
    points = {}
    for run in runs:
        base = run / "spec" / "trim"
        if not base.is_dir():
            raise PlotError(f"{base} is missing")
        for folder in sorted(path for path in base.iterdir() if path.is_dir()):
            corner = max((name for name in CORNERS if folder.name.startswith(name)), key=len, default=None)
            temp = re.search(r"^\.temp\s+(\S+)", (folder / "header.spice").read_text(), re.M)
            found = dict(FIGURE.findall((folder / "command.log").read_text()))
            if corner is None or temp is None:
                raise PlotError(f"{folder}: no corner or temperature")
            for lvl, level in LEVELS.items():
                if f"trip_lvl{lvl}_v" not in found:
                    raise PlotError(f"{folder}: no trip_lvl{lvl}_v")
                error = 100 * (float(found[f"trip_lvl{lvl}_v"]) - level) / level
                points.setdefault((corner, level), []).append((float(temp.group(1)), error))
    if not points:
        raise PlotError("no trim run found")
    return points


def plot_trip(points, caption):
    figure, axis = axes("Falling trip error after the 27 C trim", "Temperature (C)", "Trip error (%)")
    for (corner, level), values in sorted(points.items()):
        colour, marker = STYLE[corner]
        values.sort()
        axis.plot(*zip(*values), color=colour, marker=marker, markersize=3, linewidth=0.8,
                  label=corner if level == LEVELS[1] else None)
    axis.axhline(4, color="0.3", linewidth=0.8, linestyle="--")
    axis.axhline(-4, color="0.3", linewidth=0.8, linestyle="--")
    axis.set_ylim(-5, 5)
    axis.legend(fontsize=7, title="five levels each", title_fontsize=6)
    save(figure, "plot_trip.png", caption)


# ------------------------------------------------------------------------------
# Detection delay against slew
# ------------------------------------------------------------------------------
def plot_delay(rows, caption, model=None):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(4.6, 4.8), dpi=100, sharex=True)
    upper.set_title("Detection, 2.64 V level, falls from 3.3 to 1.0 V", fontsize=9)
    upper.set_ylabel("VDDA at RESETN's fall (V)", fontsize=8)
    lower.set_ylabel("Delay after the static trip (us)", fontsize=8)
    lower.set_xlabel("VDDA slew (V/ms)", fontsize=8)
    for axis in (upper, lower):
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.4, alpha=0.5)
        axis.set_xscale("log")
    upper.axhline(2.64, color="0.3", linewidth=0.8)
    upper.axhline(2.49, color="0.3", linewidth=0.8, linestyle="--")
    points = sorted({(row["corner"], float(row["temp"])) for row in rows},
                    key=lambda point: (CORNERS.index(point[0]), point[1]))
    others = iter(OTHER_TEMPS)
    home = {"tt": 27.0, "ss_cold": -40.0, "ff_hot": 85.0}
    for corner, temp in points:
        chosen = sorted((float(row["slew_v_per_ms"]), float(row["reset_vdda_v"]),
                         float(row["delay_from_static_us"]), float(row["static_trip_v"]))
                        for row in rows if row["corner"] == corner and float(row["temp"]) == temp)
        colour, marker = STYLE[corner] if home.get(corner) == temp else next(others)
        slews, volts, delays, statics = zip(*chosen)

        # the static trip of the same runs, read on the 1 V/s ramp
        upper.plot((1e-3, *slews), (statics[0], *volts), color=colour, marker=marker, markersize=4,
                   linewidth=0.8, label=f"{corner}, {temp:g} C")
        lower.plot(slews, delays, color=colour, marker=marker, markersize=4, linewidth=0.8)

        # the model fitted at the same corner, at the same temperature
        if model:
            curve = sorted((1e-3 * float(row["rate_v_per_s"]), float(row["trip_v"]), float(row["delay_us"]))
                           for row in model
                           if row["corner"] == corner and float(row["temp_c"]) == temp)
            if not curve:
                raise PlotError(f"the model records hold no {corner} run at {temp:g} C")
            rates, trips, model_delays = zip(*curve)
            upper.plot(rates, trips, color=colour, linestyle=":", linewidth=1.0)
            fast = [(rate, delay) for rate, delay in zip(rates, model_delays) if rate >= 1.0]
            lower.plot(*zip(*fast), color=colour, linestyle=":", linewidth=1.0)
    lower.set_yscale("symlog", linthresh=1.0)
    upper.legend(fontsize=6, title="transistors; model dotted" if model else "transistors", title_fontsize=6)
    save(figure, "plot_delay.png", caption)


# ------------------------------------------------------------------------------
# Quiescent current against VDDA
# ------------------------------------------------------------------------------
def plot_iq(rows, caption):
    figure, axis = axes("Quiescent VDDA current, PD low", "VDDA (V)", "Current (uA)")
    for corner in CORNERS:
        colour, marker = STYLE[corner]
        for lvl in LEVELS:
            chosen = sorted((float(row["vdda"]), float(row["ivdda_ua"])) for row in rows
                            if row["corner"] == corner and int(row["level"]) == lvl and int(row["pd"]) == 0)
            if chosen:
                axis.plot(*zip(*chosen), color=colour, marker=marker, markersize=3, linewidth=0.7,
                          alpha=1.0 if lvl == 1 else 0.45, label=corner if lvl == 1 else None)
    axis.set_yscale("log")
    axis.legend(fontsize=7, title="LVL 1 solid, others faint", title_fontsize=6)
    save(figure, "plot_iq.png", caption)


def main():
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("--records", type=Path, default=ROOT / "build/records")
    parser.add_argument("--trim", type=Path, nargs="+", help="run folders that hold spec/trim")
    parser.add_argument("--trim-commit", help="commit of the runs given by --trim")
    parser.add_argument("--model", type=Path, help="folder of the model records (CORNER_rate.csv)")
    parser.add_argument("--model-commit", help="commit of the model records")
    args = parser.parse_args()
    if args.trim and not args.trim_commit:
        sys.exit("error: --trim needs --trim-commit")
    if args.model and not args.model_commit:
        sys.exit("error: --model needs --model-commit")

    def source(kind, rows=None):
        if rows is None:
            path = args.records / f"{kind}.commit"
            if not path.exists():
                raise PlotError(f"{path} is missing: run make {kind}-records")
            commits = path.read_text().strip()
        else:
            commits = " and ".join(sorted({row["commit"] for row in rows}))
        return f"make {kind}-records on commit {commits}; transistors, core extracted"

    try:
        trims = args.trim or [args.records / f"trim_{corner}" for corner in CORNERS]
        plot_trip(trim_points(trims), f"signoff sim trim on commit {args.trim_commit}; transistors, core extracted"
                  if args.trim else source("trim"))
        model = [row for corner in CORNERS for row in read_csv(args.model / f"{corner}_rate.csv")] \
            if args.model else None
        detect, iq = read_csv(args.records / "detect.csv"), read_csv(args.records / "iq.csv")
        caption = source("detect", detect)
        if model:
            caption += f"; model: make model-records on commit {args.model_commit}"
        plot_delay(detect, caption, model)
        plot_iq(iq, source("iq", iq))
    except (PlotError, OSError, KeyError, ValueError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
