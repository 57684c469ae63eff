#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tables.py  Datasheet tables from a whole run and the records
# ------------------------------------------------------------------------------
"""Usage: python3 doc/tables.py results [--commit HASH] [--run build/signoff/estro] [--out FILE]
       python3 doc/tables.py records [--records build/records] [--out FILE]"""
import argparse
import csv
import math
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/estro.limits.toml", "signoff/estro.toml")
LEVELS = {0: 2.88, 1: 2.64, 2: 2.40, 3: 2.16, 4: 1.92}
EXTRACTED = "transistors with estro_comp, estro_ref and estro_div extracted"
SUBSETS = {
    "hysteresis": ("The hysteresis row", ["hysteresis"]),
    "detection": ("The detection rows", ["detection", "detection_warm", "detection_fast", "early_trip"]),
    "quiescent": ("The quiescent current rows", ["quiescent", "quiescent_hot"]),
    "powerup": ("The power-up and power-down rows",
                ["powerup_release", "powerup_low", "powerup_ramps", "band_hold", "bias_startup", "bias_restart",
                 "pd_pulse_high", "pd_release_low"]),
}
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.M)


class TableError(RuntimeError):
    """A run that is missing, partial or unreadable."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def load_rows(root=ROOT):
    """Corners and [[spec]] rows of the configuration, in its order."""
    corners, rows = [], []
    for name in CONFIGS:
        with open(root / name, "rb") as stream:
            settings = tomllib.load(stream)
        corners += [corner["name"] for corner in settings.get("corner", [])]
        rows += settings.get("spec", [])
    if not corners or not rows:
        raise TableError("the configuration names no corner or no row")
    return corners, rows


def load_values(run):
    """{row: [(where, value)]} from the run's spec/values.csv."""
    path = run / "spec" / "values.csv"
    if not path.exists():
        raise TableError(f"{path} is missing")
    values = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if table.fieldnames is None or not {"row", "where", "value"} <= set(table.fieldnames):
            raise TableError(f"{path}: not a values table")
        for entry in table:
            try:
                number = float(entry["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: {entry['row']} has value {entry['value']!r}") from None
            values.setdefault(entry["row"], []).append((entry["where"], number))
    if not values:
        raise TableError(f"{path} holds no value")
    return values


def load_report(run):
    """The verdict of report.json, which must be a whole run's."""
    path = run / "report.json"
    if not path.exists():
        raise TableError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: not a run's report ({error})") from None
    if report.get("not_run") or verdict == "PARTIAL":
        raise TableError(f"{path}: checks {report.get('not_run')} were not run, so this is not a whole run")
    return verdict


def load_statuses(run, rows):
    """{row: status} from the run's spec/table.md, whose lines name a row by its about text."""
    path = run / "spec" / "table.md"
    if not path.exists():
        raise TableError(f"{path} is missing")
    by_about = {(row.get("about") or row["name"]).replace("|", r"\|"): row["name"] for row in rows}
    statuses = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) != 8:
            raise TableError(f"{path}: {line!r} is not a row of eight cells")
        if cells[0] not in by_about:
            raise TableError(f"{path}: no row of the configuration is about {cells[0]!r}")
        # signoff adds "on the schematic" to a row whose bench simulates any block from
        # its schematic (every bench here but the divider-alone ones); the tables'
        # sentences say which blocks are extracted and which are not
        statuses[by_about[cells[0]]] = cells[7].replace(" on the schematic", "")
    return statuses


def figures(text):
    found = {}
    for name, word in FIGURE.findall(text):
        try:
            found.setdefault(name, []).append(float(word))
        except ValueError:
            raise TableError(f"{name} = {word} is not a number") from None
    return found


def corner_of(folder, corners):
    """The corner whose name begins the run folder's name, the longest that fits."""
    fits = [corner for corner in corners if folder.name == corner or folder.name.startswith(corner + "_")]
    if not fits:
        raise TableError(f"{folder}: no corner of the configuration")
    return max(fits, key=len)


def bench_runs(run, bench, corners):
    """[(corner, temperature, figures, folder name)] of every run of a command bench."""
    base = run / "spec" / bench
    if not base.is_dir():
        raise TableError(f"{base} is missing")
    found = []
    for folder in sorted(path for path in base.iterdir() if path.is_dir()):
        header, log = folder / "header.spice", folder / "command.log"
        if not header.exists() or not log.exists():
            raise TableError(f"{folder}: no header.spice or command.log")
        temp = re.search(r"^\.temp\s+(\S+)", header.read_text(), re.M)
        if not temp:
            raise TableError(f"{header}: no .temp")
        found.append((corner_of(folder, corners), float(temp.group(1)), figures(log.read_text()), folder.name))
    if not found:
        raise TableError(f"{base} holds no run")
    return found


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def rst_table(header, rows):
    widths = [max(len(str(line[column])) for line in [header, *rows]) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def block(name, words, table):
    """A table with its introducing sentence, between markers that the datasheet's includes cut at."""
    return [f".. begin {name}", "", *words, "", table, "", f".. end {name}", ""]


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "max" in row:
        return f"at most {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return "none"


def spread(numbers):
    low, high = min(numbers), max(numbers)
    return f"{low:.4g}" if f"{low:.4g}" == f"{high:.4g}" else f"{low:.4g} to {high:.4g}"


def results_table(corners, rows, values, statuses):
    lines = []
    for row in rows:
        name = row["name"]
        found = values.get(name, [])
        cells = []
        for corner in corners:
            numbers = [value for where, value in found if where == corner or where.startswith(corner + " ")
                       or where.startswith(corner + ",")]
            cells.append(spread(numbers) if numbers else "")
        status = statuses.get(name, "not in the run")
        label = name + " (stretch)" * bool(row.get("stretch"))
        lines.append([label, limit_text(row), *cells, status])
    return rst_table(["Row", "Limit", *corners, "Status"], lines)


def trip_table(runs, corners):
    lines = []
    for corner, temp, found, _ in sorted(runs, key=lambda run: (corners.index(run[0]), run[1])):
        code = found.get("trim_code", [None])[-1]
        cells = []
        for lvl, level in LEVELS.items():
            trip = found.get(f"trip_lvl{lvl}_v")
            if not trip:
                raise TableError(f"the trim run at {corner}, {temp:g} C printed no trip_lvl{lvl}_v")
            cells.append(f"{trip[-1]:.4f} ({100 * (trip[-1] - level) / level:+.2f})")
        lines.append([corner, f"{temp:g}", "" if code is None else f"{code:g}", *cells])
    return rst_table(["Corner", "Temp (C)", "TRIM", *[f"{level:.2f} V" for level in LEVELS.values()]], lines)


def detect_table(runs, corners):
    lines = []
    for corner, temp, found, folder in sorted(runs, key=lambda run: (corners.index(run[0]), run[1], run[3])):
        for name in ("trim_code", "static_trip_v", "reset_vdda_v"):
            if name not in found:
                raise TableError(f"the detect run {folder} printed no {name}")
        fall = re.search(r"tfall_([0-9.]+[mun]?)", folder)
        lines.append([corner, f"{temp:g}", fall.group(1) + "s" if fall else "100us", f"{found['trim_code'][-1]:g}",
                      f"{found['static_trip_v'][-1]:.4f}", f"{found['reset_vdda_v'][-1]:.4f}"])
    return rst_table(["Corner", "Temp (C)", "Fall", "TRIM", "Static trip (V)", "VDDA at RESETN's fall (V)"], lines)


RAMPS = ("1p5", "3", "10", "30")


def rampup_table(runs, corners):
    lines = []
    for corner, _, found, folder in sorted(runs, key=lambda run: corners.index(run[0])):
        names = ["rise_slow_v", *[f"rise_{ramp}ms_v" for ramp in RAMPS], "band_vdda_v", "band_decl_v"]
        if missing := [name for name in names if name not in found]:
            raise TableError(f"the rampup run {folder} printed no {missing[0]}")
        lines.append([corner, *[f"{found[name][-1]:.4f}" for name in names]])
    return rst_table(["Corner", "Slow rise (V)", *[f"{ramp.replace('p', '.')} ms (V)" for ramp in RAMPS],
                      "Band (V)", "DEC_L (V)"], lines)


def render(run, commit, root=ROOT):
    corners, rows = load_rows(root)
    values = load_values(run)
    verdict = load_report(run)
    statuses = load_statuses(run, rows)
    trims = bench_runs(run, "trim", corners)
    detects = bench_runs(run, "detect", corners)
    ramps = bench_runs(run, "rampup", corners)
    source = f"``signoff run signoff/estro.toml`` on commit {commit}"
    parts = [
        ".. " + "-" * 78,
        ".. datasheet_results.rst  Generated by doc/tables.py; do not edit",
        ".. " + "-" * 78,
        "",
        *block("results", [
            "Every row of the specification and the project's own rows are given in the following table, from the",
            f"whole run {source} (verdict SIGNOFF {verdict}). estro_comp, estro_ref and estro_div are",
            "simulated from their extracted layouts and the other blocks from their schematics with estimated",
            "wire loads. Each cell holds the least and greatest figure at that corner.",
        ], results_table(corners, rows, values, statuses)),
        *[line for name, (words, chosen) in SUBSETS.items() for line in block(f"rows-{name}", [
            f"{words} of the same whole run are given in the following table.",
        ], results_table(corners, [row for row in rows if row["name"] in chosen], values, statuses))],
        *block("trips", [
            "The falling trip of each level after the 27 C trim, in volts with its error in percent, is given in",
            f"the following table (slow ramp of 1 V/s, test mode, trim bench of the whole run {source}).",
        ], trip_table(trims, corners)),
        *block("detect", [
            "The static trip and the VDDA at which RESETN falls on the detect bench's falls from 3.3 to 1.0 V",
            f"are given in the following table, each after its own 27 C trim (whole run {source}).",
        ], detect_table(detects, corners)),
        *block("rampup", [
            "The slow-ramp rising trip, the VDDA at RESETN's first rise on each ramp from zero to 3.3 V, and the",
            "highest DEC_L with VDDA held inside the hysteresis band are given in the following table (LVL 1,",
            f"TRIM 8, rampup bench of the whole run {source}).",
        ], rampup_table(ramps, corners)),
    ]
    return "\n".join(parts)


# ------------------------------------------------------------------------------
# Records made outside CI
# ------------------------------------------------------------------------------
def read_csv(path):
    if not path.exists():
        raise TableError(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    if not rows:
        raise TableError(f"{path} holds no row")
    return rows


def number(row, name, digits, scale=1.0):
    try:
        value = scale * float(row[name])
    except (KeyError, TypeError, ValueError):
        raise TableError(f"a record row has no number {name}: {row}") from None
    if not math.isfinite(value):
        raise TableError(f"a record row has {name} = {value}")
    return f"{value:.{digits}f}"


def delay_table(rows):
    lines = []
    for row in rows:
        lines.append([row["corner"], f"{float(row['temp']):g}", row["trim_code"], number(row, "static_trip_v", 4),
                      number(row, "slew_v_per_ms", 2), number(row, "reset_vdda_v", 4), number(row, "delay_us", 2)])
    return rst_table(["Corner", "Temp (C)", "TRIM", "Static trip (V)", "Slew (V/ms)", "VDDA at fall (V)",
                      "Delay (us)"], lines)


def iq_table(rows):
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    supplies = sorted({float(row["vdda"]) for row in rows if row["pd"] == "0"})
    lines = []
    for corner in corners:
        for lvl, level in LEVELS.items():
            cells = [corner, str(lvl), f"{level:.2f}"]
            for vdda in supplies:
                match = [row for row in rows if row["corner"] == corner and row["pd"] == "0"
                         and int(row["level"]) == lvl and float(row["vdda"]) == vdda]
                if len(match) != 1:
                    raise TableError(f"{len(match)} iq records for {corner}, LVL {lvl}, {vdda:g} V")
                cells.append(number(match[0], "ivdda_ua", 3) + " *" * (match[0]["decision"] == "low"))
            lines.append(cells)
    return rst_table(["Corner", "LVL", "Level (V)", *[f"{vdda:g} V" for vdda in supplies]], lines)


def pd_table(rows):
    lines = []
    for row in rows:
        if row["pd"] != "1":
            continue
        start = "power-up" if float(row["pd_at_ms"]) == 0 else f"{float(row['pd_at_ms']):g} ms"
        lines.append([row["corner"], number(row, "vdda", 1), start, row["cold"], number(row, "ivdda_ua", 1, scale=1e3)])
    if not lines:
        raise TableError("no power-down record")
    return rst_table(["Corner", "VDDA (V)", "PD high from", "COLD", "Current (nA)"], lines)


def noise_table(records, corners):
    lines = []
    for corner in corners:
        log = records / f"noise_{corner}" / "spec" / "noise" / corner / "post.log"
        run = log.with_name("run.log")
        if not log.exists() or not run.exists():
            raise TableError(f"{log} or {run} is missing: run make noise-record")
        found = figures(log.read_text()) | figures(run.read_text())
        names = ("vdda_op", "trip_noise_uv", "trip_density_1k_nv", "input_density_1k_nv",
                 "comparator_density_1k_nv", "trip_negative_devices")
        if missing := [name for name in names if name not in found]:
            raise TableError(f"{log}: {missing[0]} was not printed")
        value = {name: found[name][-1] for name in names}
        lines.append([corner, f"{value['vdda_op']:.4f}", f"{value['trip_noise_uv']:.0f}",
                      f"{value['trip_density_1k_nv'] / 1e3:.2f}", f"{value['input_density_1k_nv'] / 1e3:.2f}",
                      f"{value['comparator_density_1k_nv'] / 1e3:.2f}", f"{value['trip_negative_devices']:g}"])
    return rst_table(["Corner", "VDDA (V)", "Trip noise (uV rms)", "Trip at 1 kHz", "TAP less VREF",
                      "Comparator", "Negative"], lines)


def area_table(layout):
    import gdstk

    lines, total = [], 0.0
    for cell in ("estro_comp", "estro_ref", "estro_div"):
        path = layout / f"{cell}.gds"
        if not path.exists():
            raise TableError(f"{path} is missing: run make layout")
        tops = gdstk.read_gds(str(path)).top_level()
        if len(tops) != 1 or tops[0].bounding_box() is None:
            raise TableError(f"{path}: not one drawn top cell")
        (left, bottom), (right, top) = tops[0].bounding_box()
        area = (right - left) * (top - bottom)
        total += area
        lines.append([cell, f"{right - left:.2f} x {top - bottom:.2f}", f"{area:.0f}"])
    lines.append(["core, the sum", "", f"{total:.0f}"])
    return rst_table(["Cell", "Size (um)", "Area (um2)"], lines)


def record_commit(records, kind, target=None):
    """The commit that a record target wrote beside its runs."""
    path = records / f"{kind}.commit"
    if not path.exists():
        raise TableError(f"{path} is missing: run make {target or kind + '-records'}")
    commit = path.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise TableError(f"{path}: {commit!r} is not a commit")
    return commit


def hyst_table(runs, corners):
    lines = []
    for corner, temp, found, folder in sorted(runs, key=lambda run: (corners.index(run[0]), run[1])):
        cells = [corner, f"{temp:g}"]
        for lvl in LEVELS:
            names = [f"fall_lvl{lvl}_v", f"rise_lvl{lvl}_v", f"hyst_lvl{lvl}_mv"]
            if missing := [name for name in names if name not in found]:
                raise TableError(f"the hysteresis run {folder} printed no {missing[0]}")
            cells.append(f"{found[names[2]][-1]:.1f}")
        lines.append(cells)
    return rst_table(["Corner", "Temp (C)", *[f"{level:.2f} V" for level in LEVELS.values()]], lines)


def commits_of(rows):
    return " and ".join(sorted({row["commit"] for row in rows}))


def trim_mismatch_table(rows):
    lines = []
    for row in rows:
        lines.append([row["corner"], f"{float(row['temp']):g}", number(row, "level_v", 2), row["samples"],
                      number(row, "min_pct", 2), number(row, "max_pct", 2), number(row, "sigma_pct", 2),
                      number(row, "nominal_pct", 2), row["codes"]])
    return rst_table(["Corner", "Temp (C)", "Level (V)", "Samples", "Least (%)", "Greatest (%)", "Sigma (%)",
                      "No mismatch (%)", "Codes, samples 1 to 10"], lines)


def process_table(rows):
    lines = [[row["corner"], number(row, "ivdda_ua", 3), number(row, "to_tt", 2)] for row in rows]
    return rst_table(["Process", "Current (uA)", "Against tt"], lines)


BLOCK_NAMES = {"string": "Divider string", "hold": "TAP follower", "divider_other": "Divider switches",
               "reference": "Reference", "bias": "Bias", "cold": "COLD detector", "comparator": "Comparator",
               "shifters": "Level shifters"}


def blocks_table(rows):
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    lines = []
    for block, name in BLOCK_NAMES.items():
        cells = [name]
        for corner in corners:
            match = [row for row in rows if row["corner"] == corner and row["block"] == block]
            if len(match) != 1:
                raise TableError(f"{len(match)} block records for {block} at {corner}")
            cells.append(f"{number(match[0], 'ua', 3)} ({number(match[0], 'share_pct', 0)}%)")
        lines.append(cells)
    totals = []
    for corner in corners:
        match = [row for row in rows if row["corner"] == corner]
        totals.append(number(match[0], "total_ua", 3))
    lines.append(["Total", *totals])
    return rst_table(["Block", *[f"{corner} (uA)" for corner in corners]], lines)


def lvl_table(rows):
    lines = []
    for row in rows:
        lines.append([row["corner"], f"{float(row['temp']):g}", number(row, "assert_us", 1),
                      number(row, "release_resetn_us", 1), number(row, "tap_margin_mv", 1),
                      min(number(row, name, 2) for name in ("resetn_min_lvl1to0_v", "resetn_min_lvl0to4_v",
                                                             "resetn_min_lvl4to0_v"))])
    return rst_table(["Corner", "Temp (C)", "LVL 2 to 1, assert (us)", "LVL 1 to 2, release (us)",
                      "Least TAP less VREF at 3.3 V (mV)", "Lowest RESETN at 3.3 V (V)"], lines)


def glitch_table(rows):
    lines = []
    keys = list(dict.fromkeys((row["corner"], row["temp"]) for row in rows))
    for corner, temp in keys:
        cells = [corner, f"{float(temp):g}"]
        for bottom in ("2", "2.376"):
            match = [row for row in rows if (row["corner"], row["temp"]) == (corner, temp)
                     and abs(float(row["bottom_v"]) - float(bottom)) < 1e-6]
            if len(match) != 1:
                raise TableError(f"{len(match)} glitch records for {corner}, {temp} C, {bottom} V")
            cells.append(f"{number(match[0], 'pass_us', 2)} / {number(match[0], 'reset_us', 2)}")
        lines.append(cells)
    return rst_table(["Corner", "Temp (C)", "Dip to 2.0 V (us)", "Dip to 2.376 V (us)"], lines)


SPAN = re.compile(r"^ref_span (\S+) temp=([-\d.]+): (.*)$", re.M)


def span_table(records, corners):
    path = records / "ref_span.txt"
    if not path.exists():
        raise TableError(f"{path} is missing: run make ref-span")
    found = {match.group(1): dict(pair.split("=") for pair in match.group(3).split(", "))
             for match in SPAN.finditer(path.read_text())}
    lines = []
    for corner in corners:
        if corner not in found:
            raise TableError(f"{path} holds no run at {corner}")
        value = found[corner]
        try:
            lines.append([corner, *(f"{float(value[name]):.1f}" for name in ("vref0_mv", "vref8_mv", "vref15_mv")),
                          *(f"{float(value[name]):+.2f}" for name in ("span_down_pct", "span_up_pct")),
                          *(f"{float(value[name]):.2f}" for name in ("step_down_mv", "step_up_mv"))])
        except (KeyError, ValueError):
            raise TableError(f"{path}: the run at {corner} lacks a figure") from None
    return rst_table(["Corner", "Code 0 (mV)", "Code 8 (mV)", "Code 15 (mV)", "Code 0 (%)", "Code 15 (%)",
                      "Step down (mV)", "Step up (mV)"], lines)


def render_records(records, layout=ROOT / "build/layout", root=ROOT):
    drawn = git_commit(root)
    corners, _ = load_rows(root)
    corners = [corner for corner in corners if corner in ("tt", "ss_cold", "ff_hot")]
    iq = read_csv(records / "iq.csv")
    detect = read_csv(records / "detect.csv")
    commit = {kind: record_commit(records, kind) for kind in ("trim", "noise", "hyst")}
    hysts = [run for corner in corners for run in bench_runs(records / f"hyst_{corner}", "hystlevels", corners)]
    commit |= {kind: " and ".join(sorted({row["commit"] for row in rows})) for kind, rows in
               (("detect", detect), ("iq", iq))}
    trims = [run for corner in corners for run in bench_runs(records / f"trim_{corner}", "trim", corners)]
    mismatch = read_csv(records / "trim_mismatch.csv")
    process = read_csv(records / "iq_process.csv")
    blocks = read_csv(records / "iq_blocks.csv")
    lvl = read_csv(records / "lvl.csv")
    glitch = read_csv(records / "glitch.csv")
    parts = [
        ".. " + "-" * 78,
        ".. datasheet_records.rst  Generated by doc/tables.py; do not edit",
        ".. " + "-" * 78,
        "",
        *block("trip-records", [
            "The falling trip of each level after the 27 C trim, in volts with its error in percent, is given in",
            f"the following table (``make trim-records``, the trim bench at each corner, commit {commit['trim']},",
            f"{EXTRACTED}).",
        ], trip_table(trims, corners)),
        *block("hyst-levels", [
            "The hysteresis in mV at every level, untrimmed (TRIM 8) on ramps of 1 V/s down and up, is given in the",
            f"following table (``make hyst-records``, commit {commit['hyst']}, {EXTRACTED}).",
        ], hyst_table(hysts, corners)),
        *block("delay", [
            "The detection records are given in the following table (``make detect-records``, commit",
            f"{commit['detect']}, {EXTRACTED}). Each run makes its own 27 C trim search, reads the static trip at 1 V/s and then",
            "falls from 3.3 to 1.0 V. The delay runs from VDDA crossing 2.64 V to RESETN's fall, and is",
            "negative where RESETN falls first.",
        ], delay_table(detect)),
        *block("iq", [
            "The quiescent VDDA current in uA with PD low, at TRIM 8 and in normal mode, is given in the",
            f"following table (``make iq-records``, commit {commit['iq']}, {EXTRACTED}). A star marks a low decision (RESETN",
            "asserted), because VDDA is below the level.",
        ], iq_table(iq)),
        *block("pd", [
            "The current in power-down (PD high, LVL 1, read 2 to 3 ms after PD rises or 5 to 6 ms after a",
            "power-up in power-down) is given in the following table (same run).",
        ], pd_table(iq)),
        *block("noise", [
            "The noise estimate is given in the following table (``make noise-record``, commit",
            f"{commit['noise']}, {EXTRACTED}).",
            "Densities are in uV per root hertz referred to VDDA, and the last column counts the devices to",
            "which the kit gives negative or nan noise.",
        ], noise_table(records, corners)),
        *block("trim-mismatch", [
            "The trip error after each sample's own 27 C trim over ten mismatch samples is given in the following",
            f"table (``make trim-mismatch-records``, commit {commits_of(mismatch)}, {EXTRACTED}). The column",
            "without mismatch is the same bench's run on the corner alone.",
        ], trim_mismatch_table(mismatch)),
        *block("iq-process", [
            "The VDDA current at 27 C, 3.3 V, LVL 1 and TRIM 8 at the five processes is given in the following",
            f"table (``make iq-process-records``, commit {commits_of(process)}, {EXTRACTED}).",
        ], process_table(process)),
        *block("iq-blocks", [
            "The same current split by block at tt and fs is given in the following table (same run, each",
            "block's VDDA pin through its own 0 V source, and the string, follower and COLD detector from",
            "their devices' currents).",
        ], blocks_table(blocks)),
        *block("lvl", [
            "The settling of a LVL change in test mode at TRIM 8 is given in the following table (``make",
            f"lvl-records``, commit {commits_of(lvl)}, {EXTRACTED}). The assert runs from the LVL edge to",
            "RESETN's fall with VDDA at 2.5 V, and the release from the reverse edge to RESETN's rise. The",
            "last two columns are the least margin of TAP above VREF and the lowest RESETN over the changes",
            "LVL 1 to 0, 0 to 4 and 4 to 0 at 3.3 V.",
        ], lvl_table(lvl)),
        *block("glitch", [
            "The longest dip from 3.3 V that leaves RESETN high, and the shortest that resets, are given in",
            f"the following table as the duration of the dip's flat bottom (``make glitch-records``, commit",
            f"{commits_of(glitch)}, {EXTRACTED}; 2.64 V level, test mode, TRIM 8, 100 ns edges, eight steps",
            "of bisection).",
        ], glitch_table(glitch)),
        *block("span", [
            "VREF at codes 0, 8 and 15 at 27 C, where the trim is made, is given in the following table",
            f"(``make ref-span``, commit {record_commit(records, 'ref_span', 'ref-span')}, estro_ref extracted, VDRAIN from",
            "1.2 V through 10 kOhm).",
        ], span_table(records, corners)),
        *block("area", [
            f"The drawn cells measure as given in the following table (``make layout``, commit {drawn}).",
        ], area_table(layout)),
    ]
    return "\n".join(parts)


def git_commit(root=ROOT):
    """HEAD's short hash; the layout is drawn from the checked-out cells."""
    import subprocess

    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise TableError(f"git rev-parse failed: {done.stderr.strip()}")
    return done.stdout.strip()


def main():
    parser = argparse.ArgumentParser(prog="python3 doc/tables.py")
    parser.add_argument("kind", choices=("results", "records"))
    parser.add_argument("--commit", help="the whole run's commit (results), by default HEAD")
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/estro")
    parser.add_argument("--records", type=Path, default=ROOT / "build/records")
    parser.add_argument("--out", type=Path)
    args = parser.parse_args()
    out = args.out or ROOT / f"doc/datasheet_{args.kind}.rst"
    try:
        text = (render(args.run, args.commit or git_commit()) if args.kind == "results"
                else render_records(args.records))
    except (TableError, OSError) as error:
        sys.exit(f"error: {error}")
    out.write_text(text)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
