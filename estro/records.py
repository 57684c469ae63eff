# ------------------------------------------------------------------------------
# records.py  Datasheet records read from signoff sim folders
# ------------------------------------------------------------------------------
"""Usage: python3 -m estro.records detect|iq|trim-mismatch|iq-process|lvl|glitch FOLDER [--samples N]

Reads the run folders that mk/datasheet.mk leaves under FOLDER, prints a
table and writes it as FOLDER/KIND.csv (iq-process: two tables, iq_process.csv
and iq_blocks.csv).
"""
import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

from . import glitch, lvlsettle, spice, tester, trimbench

LEVEL = 2.64
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.M)


class RecordError(RuntimeError):
    """A run folder that is missing, incomplete or unreadable."""


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------
def crossing_time(times, values, threshold, falling=True, start=0):
    """First time from index start at which values cross threshold in the given direction."""
    def past(value):
        return value < threshold if falling else value > threshold

    if past(values[start]):
        raise RecordError(f"the signal is already past {threshold:g} at {times[start]:g} s")
    for index in range(start + 1, len(times)):
        if past(values[index]):
            share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1]), index
    raise RecordError(f"the signal never crosses {threshold:g}")


def fall_delay(times, vdda, resetn, level, threshold):
    """(VDDA at RESETN's fall, delay from VDDA crossing level to that fall, VDDA slew in V/s).

    RESETN is read from the last sample before VDDA leaves its first value,
    and must be high there. The slew is read between 90% and 10% of the way
    from VDDA's first to its last value. The delay is negative where RESETN
    falls before VDDA reaches the level.
    """
    count = len(times)
    if count < 3 or len(vdda) != count or len(resetn) != count:
        raise RecordError("the waveform is empty or its columns differ in length")
    if any(not math.isfinite(value) for value in (*times, *vdda, *resetn)):
        raise RecordError("the waveform holds a value that is not a number")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise RecordError("the waveform's time runs backwards")
    high, low = vdda[0], vdda[-1]
    if not high > level > low:
        raise RecordError(f"VDDA runs from {high:.3f} to {low:.3f} V and does not fall through {level:g} V")

    top, top_index = crossing_time(times, vdda, low + 0.9 * (high - low))
    bottom, _ = crossing_time(times, vdda, low + 0.1 * (high - low), start=top_index)
    slew = 0.8 * (high - low) / (bottom - top)
    crossed, _ = crossing_time(times, vdda, level)
    begin = next(index for index, volts in enumerate(vdda) if volts < high - 1e-3) - 1
    reset, reset_index = crossing_time(times, resetn, threshold, start=begin)
    share = (reset - times[reset_index - 1]) / (times[reset_index] - times[reset_index - 1])
    at_reset = vdda[reset_index - 1] + share * (vdda[reset_index] - vdda[reset_index - 1])
    return at_reset, reset - crossed, slew


def figures(text):
    """{name: float} of the 'name = number' lines; a name printed twice keeps its last value."""
    found = {}
    for name, word in FIGURE.findall(text):
        try:
            found[name] = float(word)
        except ValueError:
            raise RecordError(f"{name} = {word} is not a number") from None
    return found


def folder_seconds(folder, last):
    """Wall time of a run folder, from its first file to the log named last."""
    first = min(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return (folder / last).stat().st_mtime - first


# ------------------------------------------------------------------------------
# Detection against slew
# ------------------------------------------------------------------------------
def detect_point(folder, vcore):
    """One detect run: trim code, static trip, VDDA at RESETN's fall, delay and slew."""
    log = folder / "command.log"
    if not log.exists():
        raise RecordError(f"{folder}: no command.log")
    found = figures(log.read_text())
    for name in ("trim_code", "static_trip_v", "reset_vdda_v"):
        if name not in found:
            raise RecordError(f"{folder}: {name} was not printed")
    falls = [run for run in sorted(folder.glob("run*"))
             if (run / "deck.sp").exists() and (run / "deck.sp").read_text().startswith("* fall ")]
    if len(falls) != 1:
        raise RecordError(f"{folder}: {len(falls)} fall runs, not one")
    rows = spice.read_columns(falls[0] / "wave.txt")
    times, vdda, resetn = [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]
    at_reset, delay, slew = fall_delay(times, vdda, resetn, LEVEL, vcore / 2)
    static_delay = None
    if vdda[0] > found["static_trip_v"] > vdda[-1]:
        static_delay = fall_delay(times, vdda, resetn, found["static_trip_v"], vcore / 2)[1]
    return {
        "trim_code": int(found["trim_code"]),
        "static_trip_v": found["static_trip_v"],
        "slew_v_per_ms": slew * 1e-3,
        "reset_vdda_v": at_reset,
        "delay_us": delay * 1e6,
        "delay_from_static_us": None if static_delay is None else static_delay * 1e6,
        "seconds": folder_seconds(folder, "command.log"),
    }


def detect_records(root):
    """Rows over every folder detect_CORNER_TEMP under root, at least one at each corner."""
    table = []
    for corner in CORNERS:
        bases = [base / "spec" / "detect" for base in sorted(root.glob(f"detect_{corner}_*"))
                 if re.fullmatch(rf"detect_{corner}_-?\d+", base.name)]
        if not bases:
            raise RecordError(f"{root} holds no detect_{corner}_TEMP folder: run make detect-records")
        for base in bases:
            points = sorted(path for path in base.iterdir() if path.is_dir()) if base.is_dir() else []
            if not points:
                raise RecordError(f"{base} holds no run")
            commit = read_commit(base.parent.parent / "commit")
            for point in points:
                vcore, temp = header_conditions(point / "header.spice")
                table.append({"corner": corner, "temp": temp} | detect_point(point, vcore) | {"commit": commit})
    return sorted(table, key=lambda row: (CORNERS.index(row["corner"]), row["temp"], row["slew_v_per_ms"]))


def read_commit(path):
    if not path.exists():
        raise RecordError(f"{path} is missing")
    commit = path.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise RecordError(f"{path}: {commit!r} is not a commit")
    return commit


def header_conditions(header):
    """(VCORE, temperature) from a command bench's header."""
    if not header.exists():
        raise RecordError(f"{header} is missing")
    text = header.read_text()
    vdd = re.search(r"^\.param vdd\s*=\s*(\S+)", text, re.M)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    if not vdd or not temp:
        raise RecordError(f"{header}: no .param vdd or .temp")
    return float(vdd.group(1)), float(temp.group(1))


# ------------------------------------------------------------------------------
# Quiescent current
# ------------------------------------------------------------------------------
def deck_params(deck):
    return {name.lower(): float(value) for name, value in
            re.findall(r"^\.param\s+(\w+)\s*=\s*(" + spice_number() + r")\s*$", deck, re.M)}


def spice_number():
    return r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def iq_point(point, corner, commit):
    """One iqsweep run: its conditions, VDDA current, decision and COLD state."""
    deck, log = point / "run.sp", point / "run.log"
    if not deck.exists() or not log.exists():
        raise RecordError(f"{point}: no run.sp or run.log")
    text = log.read_text()
    params = deck_params(deck.read_text())
    found = figures(text)
    for name in ("level", "vdda", "pd", "pdat", "vdd"):
        if name not in params:
            raise RecordError(f"{deck}: no .param {name}")
    for name in ("ivdda_ua", "dec_l_v", "cold_v"):
        if name not in found:
            raise RecordError(f"{log}: {name} was not printed")
    elapsed = re.search(r"Total elapsed time \(seconds\) = (\S+)", text)
    return {"corner": corner, "level": int(params["level"]), "vdda": params["vdda"],
            "pd": int(params["pd"]), "pd_at_ms": params["pdat"] * 1e3, "ivdda_ua": found["ivdda_ua"],
            "decision": "high" if found["dec_l_v"] > params["vdd"] / 2 else "low",
            "cold": "set" if found["cold_v"] > params["vdda"] / 2 else "clear",
            "seconds": float(elapsed.group(1)) if elapsed else math.nan,
            "commit": commit}


def run_folders(base, make):
    """The run folders under a bench folder, which must exist and hold at least one."""
    folders = sorted(path for path in base.iterdir() if path.is_dir()) if base.is_dir() else []
    if not folders:
        raise RecordError(f"{base} holds no run: run make {make}")
    return folders


def iq_records(root):
    table = []
    commit = read_commit(root / "iq.commit")
    for corner in CORNERS:
        bases = [root / f"iq_{corner}" / "spec" / "iqsweep", root / f"iq_pd_{corner}" / "spec" / "iqsweep"]
        if missing := [base for base in bases if not base.is_dir()]:
            raise RecordError(f"{missing[0]} is missing: run make iq-records")
        for point in sorted(path for base in bases for path in base.iterdir() if path.is_dir()):
            table.append(iq_point(point, corner, commit))
    return sorted(table, key=lambda row: (CORNERS.index(row["corner"]), row["pd"], row["pd_at_ms"], row["level"],
                                          row["vdda"]))


# ------------------------------------------------------------------------------
# Quiescent current by process, and by block
# ------------------------------------------------------------------------------
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
BLOCK_CORNERS = ("tt", "fs")
BLOCKS = ("string", "hold", "divider_other", "reference", "bias", "cold", "comparator", "shifters")
CLOSURE_UA = 0.002       # blocks against the total, and the least a block may read below zero


def iq_process_records(root):
    """The quiescent point (LVL 1, VDDA 3.3 V, PD low) at each process, with its ratio to tt."""
    commit = read_commit(root / "iq_process.commit")
    table = []
    for corner in PROCESS_CORNERS:
        points = run_folders(root / f"iq_process_{corner}" / "spec" / "iqsweep", "iq-process-records")
        if len(points) != 1:
            raise RecordError(f"iq_process_{corner} holds {len(points)} runs, not one")
        row = iq_point(points[0], corner, commit)
        temp = re.search(r"^\.temp\s+(\S+)", (points[0] / "run.sp").read_text(), re.M)
        if (row["level"], row["vdda"], row["pd"]) != (1, 3.3, 0) or not temp or float(temp.group(1)) != 27:
            raise RecordError(f"{points[0]}: LVL {row['level']}, VDDA {row['vdda']:g} V, PD {row['pd']} "
                              f"at {temp.group(1) if temp else 'no'} C, not the quiescent point")
        table.append(row)
    typical = table[0]["ivdda_ua"]
    if not typical > 0:
        raise RecordError(f"the tt current is {typical:g} uA")
    return [row | {"to_tt": row["ivdda_ua"] / typical} for row in table]


def iq_block_records(root, sweep):
    """The current of each block at the block corners, and its share of the run's total.

    The blocks must add up to the total within CLOSURE_UA, none may read
    further below zero than that, and the total must match the corner's
    quiescent point in sweep ({corner: uA}) as closely.
    """
    commit = read_commit(root / "iq_process.commit")
    table = []
    for corner in BLOCK_CORNERS:
        points = run_folders(root / f"iq_blocks_{corner}" / "spec" / "iqblocks", "iq-process-records")
        if len(points) != 1:
            raise RecordError(f"iq_blocks_{corner} holds {len(points)} runs, not one")
        log = points[0] / "command.log"
        if not log.exists():
            raise RecordError(f"{points[0]}: no command.log")
        found = figures(log.read_text())
        names = ["ivdda_ua", *(f"{block}_ua" for block in BLOCKS)]
        if missing := [name for name in names if name not in found]:
            raise RecordError(f"{log}: {missing[0]} was not printed")
        total = found["ivdda_ua"]
        if not total > 0:
            raise RecordError(f"{log}: the total is {total:g} uA")
        rest = total - sum(found[f"{block}_ua"] for block in BLOCKS)
        if abs(rest) > CLOSURE_UA:
            raise RecordError(f"{log}: the blocks leave {rest:.4f} uA of {total:.4f} uA unaccounted")
        if corner not in sweep or abs(total - sweep[corner]) > CLOSURE_UA:
            raise RecordError(f"{log}: the total {total:.4f} uA is not the quiescent point's "
                              f"{sweep.get(corner, math.nan):.4f} uA")
        for block in BLOCKS:
            value = found[f"{block}_ua"]
            if value < -CLOSURE_UA:
                raise RecordError(f"{log}: {block} reads {value:.4f} uA")
            table.append({"corner": corner, "block": block, "ua": value, "share_pct": 100 * value / total,
                          "total_ua": total, "commit": commit})
    return table


def process_tables(root):
    process = iq_process_records(root)
    sweep = {row["corner"]: row["ivdda_ua"] for row in process}
    return {"iq_process": process, "iq_blocks": iq_block_records(root, sweep)}


# ------------------------------------------------------------------------------
# Trimmed trip error over mismatch
# ------------------------------------------------------------------------------
MISMATCH_CASES = ("ss_cold", "ff_hot")


def header_seed(header):
    """The mismatch seed of a command bench's header, or None for a run without mismatch."""
    if not header.exists():
        raise RecordError(f"{header} is missing")
    text = header.read_text()
    switch = re.search(r"^\.param MC_MM_SWITCH=(\d)\s*$", text, re.M)
    seed = re.search(r"^\.option seed=(\d+)\b", text, re.M)
    if not switch or not seed:
        raise RecordError(f"{header}: no MC_MM_SWITCH or seed")
    return int(seed.group(1)) if switch.group(1) == "1" else None


def trim_point(folder):
    """One trim run: seed, temperature, chosen code and the trip error in % at every level."""
    log = folder / "command.log"
    if not log.exists():
        raise RecordError(f"{folder}: no command.log")
    found = figures(log.read_text())
    code, *trips = required(found, ["trim_code", *(f"trip_lvl{lvl}_v" for lvl in trimbench.LEVELS)], folder)
    _, temp = header_conditions(folder / "header.spice")
    return {"seed": header_seed(folder / "header.spice"), "temp": temp, "code": int(code),
            "errors": {lvl: tester.trip_error_pct(trip, level)
                       for (lvl, level), trip in zip(trimbench.LEVELS.items(), trips)}}


def trim_mismatch_records(root, samples):
    """Range, sigma and mean of the trimmed trip error over the samples, by case and level.

    Each case folder must hold exactly samples runs with distinct seeds, all at
    one temperature, and at most one plain run, whose error stands as nominal.
    Sigma is the sample standard deviation. The codes are listed in seed order.
    """
    commit = read_commit(root / "trim_mismatch.commit")
    table = []
    for corner in MISMATCH_CASES:
        base = root / f"trim_mismatch_{corner}" / "spec" / "trim"
        if not base.is_dir():
            raise RecordError(f"{base} is missing: run make trim-mismatch-records")
        runs = [trim_point(path) for path in sorted(base.iterdir()) if path.is_dir()]
        drawn = sorted((run for run in runs if run["seed"] is not None), key=lambda run: run["seed"])
        plain = [run for run in runs if run["seed"] is None]
        if len({run["seed"] for run in drawn}) != samples or len(drawn) != samples:
            raise RecordError(f"{base}: {len(drawn)} mismatch runs, not {samples} distinct samples")
        if len(plain) > 1:
            raise RecordError(f"{base}: {len(plain)} runs without mismatch")
        if len({run["temp"] for run in runs}) != 1:
            raise RecordError(f"{base}: the runs are at more than one temperature")
        codes = " ".join(str(run["code"]) for run in drawn)
        for lvl, level in trimbench.LEVELS.items():
            errors = [run["errors"][lvl] for run in drawn]
            table.append({"corner": corner, "temp": drawn[0]["temp"], "level_v": level, "samples": samples,
                          "min_pct": min(errors), "max_pct": max(errors), "sigma_pct": statistics.stdev(errors),
                          "mean_pct": statistics.fmean(errors),
                          "nominal_pct": plain[0]["errors"][lvl] if plain else math.nan,
                          "codes": codes, "commit": commit})
    return table


# ------------------------------------------------------------------------------
# LVL changes and VDDA dips
# ------------------------------------------------------------------------------
def command_points(root, prefix, bench):
    """[(corner, temperature, figures, folder)] of every run of a command bench, at least one a corner."""
    found = []
    for corner in CORNERS:
        base = root / f"{prefix}_{corner}" / "spec" / bench
        points = sorted(path for path in base.iterdir() if path.is_dir()) if base.is_dir() else []
        if not points:
            raise RecordError(f"{base} holds no run: run make {prefix}-records")
        for point in points:
            log = point / "command.log"
            if not log.exists():
                raise RecordError(f"{point}: no command.log")
            text = log.read_text()
            if re.search(r"^error:|^Traceback", text, re.M):
                raise RecordError(f"{log}: the command failed")
            _, temp = header_conditions(point / "header.spice")
            found.append((corner, temp, figures(text), point))
    return found


def required(found, names, folder):
    if missing := [name for name in names if name not in found]:
        raise RecordError(f"{folder}: {missing[0]} was not printed")
    return [found[name] for name in names]


def lvl_records(root):
    commit = read_commit(root / "lvl.commit")
    changes = [f"lvl{before}to{after}" for before, after in lvlsettle.CHANGES]
    names = ["assert_us", "release_decl_us", "release_resetn_us", *[f"resetn_min_{change}_v" for change in changes]]
    margins = [f"tap_margin_{change}_mv" for change in changes]
    table = []
    for corner, temp, found, folder in command_points(root, "lvl", "lvlsettle"):
        values = required(found, [*names, *margins, "window_us"], folder)
        table.append({"corner": corner, "temp": temp, **dict(zip(names, values)),
                      "tap_margin_mv": min(values[len(names):-1]), "window_us": values[-1],
                      "seconds": folder_seconds(folder, "command.log"), "commit": commit})
    return sorted(table, key=lambda row: (CORNERS.index(row["corner"]), row["temp"]))


def glitch_records(root):
    commit = read_commit(root / "glitch.commit")
    table = []
    for corner, temp, found, folder in command_points(root, "glitch", "glitch"):
        seconds = folder_seconds(folder, "command.log")
        for name, bottom in glitch.BOTTOMS.items():
            filtered, reset, late, runs = required(found, [f"{name}_{figure}" for figure in
                                                           ("filtered", "reset_us", "late_us", "runs")], folder)
            if filtered not in (0, 1):
                raise RecordError(f"{folder}: {name}_filtered = {filtered:g} is neither 0 nor 1")
            passed = required(found, [f"{name}_pass_us"], folder)[0] if filtered else None
            if passed is not None and not passed < reset:
                raise RecordError(f"{folder}: {name} passed {passed:g} us but reset at {reset:g} us")
            table.append({"corner": corner, "temp": temp, "bottom_v": bottom, "pass_us": passed, "reset_us": reset,
                          "late_us": late, "runs": int(runs), "seconds": seconds, "commit": commit})
    return sorted(table, key=lambda row: (CORNERS.index(row["corner"]), row["temp"], row["bottom_v"]))


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def write(rows, path):
    with open(path, "w", newline="") as stream:
        stream.write(f"# {path.name}, written by estro/records.py from the runs named in its commit column\n")
        table = csv.DictWriter(stream, fieldnames=list(rows[0]))
        table.writeheader()
        for row in rows:
            table.writerow({name: round(value, 6) if isinstance(value, float) else value
                            for name, value in row.items()})


def main():
    parser = argparse.ArgumentParser(prog="python3 -m estro.records")
    parser.add_argument("kind", choices=("detect", "iq", "trim-mismatch", "iq-process", "lvl", "glitch"))
    parser.add_argument("folder", type=Path)
    parser.add_argument("--samples", type=int, default=10, help="mismatch samples a trim-mismatch case must hold")
    args = parser.parse_args()
    if args.samples < 2:
        parser.error("--samples takes 2 or more")
    readers = {
        "detect":        lambda: {"detect": detect_records(args.folder)},
        "iq":            lambda: {"iq": iq_records(args.folder)},
        "trim-mismatch": lambda: {"trim_mismatch": trim_mismatch_records(args.folder, args.samples)},
        "iq-process":    lambda: process_tables(args.folder),
        "lvl":           lambda: {"lvl": lvl_records(args.folder)},
        "glitch":        lambda: {"glitch": glitch_records(args.folder)},
    }
    try:
        tables = readers[args.kind]()
    except (RecordError, tester.TesterError, spice.SimulationError, OSError) as error:
        sys.exit(f"error: {error}")
    for number, (name, rows) in enumerate(tables.items()):
        write(rows, args.folder / f"{name}.csv")
        widths = {column: max(14, len(column)) for column in rows[0]}
        print("\n" * bool(number) + "  ".join(f"{column:>{width}}" for column, width in widths.items()))
        for row in rows:
            cells = zip(row.values(), widths.values())
            print("  ".join(f"{value:>{width}.4g}" if isinstance(value, float) else
                            f"{'none' if value is None else value:>{width}}" for value, width in cells))


if __name__ == "__main__":
    main()
