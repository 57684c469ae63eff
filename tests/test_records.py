# ------------------------------------------------------------------------------
# test_records.py  Detection delay and record reading
# ------------------------------------------------------------------------------
import math

import pytest

from estro import records

VCORE = 1.8


def fall(reset_at, start=3.3, stop=1.0, delay=200e-6, duration=100e-6, points=2001):
    """VDDA held, then a linear fall; RESETN drops where VDDA passes reset_at."""
    end = delay + 1.2 * duration
    times = [end * index / (points - 1) for index in range(points)]
    vdda = [start if time <= delay else max(stop, start - (start - stop) * (time - delay) / duration)
            for time in times]
    resetn = [VCORE if volts > reset_at else 0.0 for volts in vdda]
    return times, vdda, resetn


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_fall_reads_level_delay_and_slew():
    at_reset, delay, slew = records.fall_delay(*fall(2.55), records.LEVEL, VCORE / 2)
    assert at_reset == pytest.approx(2.55, abs=2e-3)
    assert delay == pytest.approx((2.64 - 2.55) / 23e3, rel=0.03)
    assert slew == pytest.approx(23e3, rel=0.01)


def test_slower_fall_gives_longer_delay_and_lower_slew():
    fast = records.fall_delay(*fall(2.55, duration=100e-6), records.LEVEL, VCORE / 2)
    slow = records.fall_delay(*fall(2.55, duration=1e-3), records.LEVEL, VCORE / 2)
    assert slow[2] == pytest.approx(fast[2] / 10, rel=0.01)
    assert slow[1] == pytest.approx(10 * fast[1], rel=0.03)


def test_reset_above_the_level_gives_a_negative_delay():
    at_reset, delay, _ = records.fall_delay(*fall(2.70), records.LEVEL, VCORE / 2)
    assert at_reset == pytest.approx(2.70, abs=2e-3)
    assert delay == pytest.approx(-(2.70 - 2.64) / 23e3, rel=0.03)


# ------------------------------------------------------------------------------
# Wrong direction and bad input
# ------------------------------------------------------------------------------
def test_rising_vdda_fails():
    times, vdda, resetn = fall(2.55)
    with pytest.raises(records.RecordError):
        records.fall_delay(times, vdda[::-1], resetn[::-1], records.LEVEL, VCORE / 2)


def test_resetn_low_from_the_start_fails():
    times, vdda, resetn = fall(2.55)
    with pytest.raises(records.RecordError):
        records.fall_delay(times, vdda, [0.0] * len(times), records.LEVEL, VCORE / 2)


def test_resetn_that_never_falls_fails():
    times, vdda, _ = fall(2.55)
    with pytest.raises(records.RecordError):
        records.fall_delay(times, vdda, [VCORE] * len(times), records.LEVEL, VCORE / 2)


@pytest.mark.parametrize("damage", ["nan", "short", "backwards"])
def test_garbled_waveform_fails(damage):
    times, vdda, resetn = fall(2.55)
    if damage == "nan":
        vdda[100] = math.nan
    elif damage == "short":
        resetn = resetn[:-5]
    else:
        times[50], times[51] = times[51], times[50]
    with pytest.raises(records.RecordError):
        records.fall_delay(times, vdda, resetn, records.LEVEL, VCORE / 2)


def test_figures_read_and_refuse_garbage():
    assert records.figures("trim_code = 9\nreset_vdda_v = 2.58\n") == {"trim_code": 9.0, "reset_vdda_v": 2.58}
    with pytest.raises(records.RecordError):
        records.figures("reset_vdda_v = 2.5x8\n")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.detect_point(tmp_path, VCORE)
    with pytest.raises(records.RecordError):
        records.detect_records(tmp_path)
    with pytest.raises(records.RecordError):
        records.iq_records(tmp_path)


def test_deck_params_take_plain_numbers_only():
    deck = ".param vdd=1.8\n.param level=3.0\n.param lvl0={level - 2*floor(level/2)}\n.param pd=0\n"
    assert records.deck_params(deck) == {"vdd": 1.8, "level": 3.0, "pd": 0.0}


# ------------------------------------------------------------------------------
# Trimmed trip error over mismatch
# ------------------------------------------------------------------------------
def trim_run(root, corner, seed, code, errors, temp=-40):
    """A trim run folder of one case; errors in % by level, seed None for the plain run."""
    label = f"{corner}_temp_{temp:.1f}" + (f"_sample_{seed}" if seed else "")
    folder = root / f"trim_mismatch_{corner}" / "spec" / "trim" / label
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(
        f"* {corner} temp={temp:.1f}{f' sample {seed}' if seed else ''}\n"
        f".param MC_MM_SWITCH={1 if seed else 0}\n.option seed={seed or 1} reltol=1e-4\n"
        f".temp {temp}\n.param vdd=1.62\n")
    lines = [f"trim_code = {code}"]
    for lvl, level in records.trimbench.LEVELS.items():
        lines += [f"trip_lvl{lvl}_v = {level * (1 + errors[lvl] / 100):.6f}", "trip_err_pct = 0"]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def trim_cases(root, level_one=(-1.0, 0.0, 2.0), seeds=(2, 10, 3)):
    root.mkdir(exist_ok=True)
    (root / "trim_mismatch.commit").write_text("91baec7\n")
    for corner in records.MISMATCH_CASES:
        trim_run(root, corner, None, 9, dict.fromkeys(range(5), 0.5))
        for seed, error, code in zip(seeds, level_one, (8, 10, 9)):
            trim_run(root, corner, seed, code, {lvl: error if lvl == 1 else 0.1 * lvl for lvl in range(5)})


def test_trim_mismatch_gives_range_sigma_and_codes(tmp_path):
    trim_cases(tmp_path)
    table = records.trim_mismatch_records(tmp_path, 3)
    assert len(table) == 2 * 5
    row = next(row for row in table if row["corner"] == "ss_cold" and row["level_v"] == 2.64)
    assert row["min_pct"] == pytest.approx(-1.0, abs=1e-3)
    assert row["max_pct"] == pytest.approx(2.0, abs=1e-3)
    assert row["sigma_pct"] == pytest.approx(1.5275, abs=1e-3)
    assert row["mean_pct"] == pytest.approx(1 / 3, abs=1e-3)
    assert row["nominal_pct"] == pytest.approx(0.5, abs=1e-3)
    assert row["temp"] == -40
    assert row["codes"] == "8 9 10"


def test_trim_mismatch_range_holds_in_either_order(tmp_path):
    trim_cases(tmp_path / "one", level_one=(-1.0, 0.0, 2.0))
    trim_cases(tmp_path / "two", level_one=(2.0, 0.0, -1.0))
    for root in (tmp_path / "one", tmp_path / "two"):
        row = records.trim_mismatch_records(root, 3)[1]
        assert (row["min_pct"], row["max_pct"]) == (pytest.approx(-1.0, abs=1e-3), pytest.approx(2.0, abs=1e-3))


@pytest.mark.parametrize("damage", ["missing line", "garbled", "sample short", "no commit", "no seed"])
def test_trim_mismatch_refuses_damaged_runs(tmp_path, damage):
    trim_cases(tmp_path)
    folder = tmp_path / "trim_mismatch_ff_hot" / "spec" / "trim" / "ff_hot_temp_-40.0_sample_3"
    log, header = folder / "command.log", folder / "header.spice"
    if damage == "missing line":
        log.write_text("\n".join(line for line in log.read_text().splitlines() if "lvl3" not in line))
    elif damage == "garbled":
        log.write_text(log.read_text().replace("trip_lvl2_v = 2.", "trip_lvl2_v = 2.x"))
    elif damage == "sample short":
        for path in folder.iterdir():
            path.unlink()
        folder.rmdir()
    elif damage == "no commit":
        (tmp_path / "trim_mismatch.commit").unlink()
    else:
        header.write_text(header.read_text().replace(".option seed=3", ".option"))
    with pytest.raises(records.RecordError):
        records.trim_mismatch_records(tmp_path, 3)


# ------------------------------------------------------------------------------
# Quiescent current by process and by block
# ------------------------------------------------------------------------------
PROCESS_UA = {"tt": 1.0, "ss": 0.8, "ff": 2.0, "sf": 1.5, "fs": 3.72}
TT_BLOCKS = {"string": 0.25, "hold": 0.06, "divider_other": 0.0, "reference": 0.22, "bias": 0.10, "cold": 0.01,
             "comparator": 0.36, "shifters": 0.0}


def iq_run(root, corner, ivdda, level=1, temp=27):
    folder = root / f"iq_process_{corner}" / "spec" / "iqsweep" / f"{corner}_level_{level}.0"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f".temp {temp}\n.param vdd=1.8\n.param level={level}.0\n.param vdda=3.3\n"
                                   ".param pd=0.0\n.param pdat=0.0\n")
    (folder / "run.log").write_text(f"ivdda_ua = {ivdda}\ndec_l_v = 1.8\ncold_v = 0.0\n")
    return folder


def block_run(root, corner, parts, total):
    folder = root / f"iq_blocks_{corner}" / "spec" / "iqblocks" / corner
    folder.mkdir(parents=True)
    lines = [f"ivdda_ua = {total}", *(f"{block}_ua = {value}" for block, value in parts.items())]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def iq_cases(root):
    (root / "iq_process.commit").write_text("91baec7\n")
    for corner, ivdda in PROCESS_UA.items():
        iq_run(root, corner, ivdda)
    block_run(root, "tt", TT_BLOCKS, 1.0)
    block_run(root, "fs", TT_BLOCKS | {"reference": 2.94}, 3.72)


def test_iq_process_gives_each_corner_against_tt(tmp_path):
    iq_cases(tmp_path)
    table = records.iq_process_records(tmp_path)
    assert [row["corner"] for row in table] == list(records.PROCESS_CORNERS)
    fs = table[-1]
    assert fs["ivdda_ua"] == pytest.approx(3.72)
    assert fs["to_tt"] == pytest.approx(3.72)
    assert table[1]["to_tt"] == pytest.approx(0.8)


def test_iq_blocks_give_shares_of_the_total(tmp_path):
    iq_cases(tmp_path)
    table = records.process_tables(tmp_path)["iq_blocks"]
    reference = next(row for row in table if row["corner"] == "fs" and row["block"] == "reference")
    assert reference["ua"] == pytest.approx(2.94)
    assert reference["share_pct"] == pytest.approx(100 * 2.94 / 3.72)
    assert sum(row["share_pct"] for row in table if row["corner"] == "tt") == pytest.approx(100)


@pytest.mark.parametrize("damage", ["corner missing", "garbled", "wrong level", "wrong temperature", "no commit"])
def test_iq_process_refuses_damaged_runs(tmp_path, damage):
    iq_cases(tmp_path)
    folder = tmp_path / "iq_process_sf" / "spec" / "iqsweep" / "sf_level_1.0"
    if damage == "corner missing":
        for path in folder.iterdir():
            path.unlink()
        folder.rmdir()
    elif damage == "garbled":
        (folder / "run.log").write_text("ivdda_ua = 1.5e\ndec_l_v = 1.8\ncold_v = 0.0\n")
    elif damage == "wrong level":
        (folder / "run.sp").write_text((folder / "run.sp").read_text().replace("level=1.0", "level=2.0"))
    elif damage == "wrong temperature":
        (folder / "run.sp").write_text((folder / "run.sp").read_text().replace(".temp 27", ".temp 85"))
    else:
        (tmp_path / "iq_process.commit").unlink()
    with pytest.raises(records.RecordError):
        records.process_tables(tmp_path)


@pytest.mark.parametrize("damage", ["block missing", "blocks short", "negative block", "total off the sweep"])
def test_iq_blocks_refuse_runs_that_do_not_add_up(tmp_path, damage):
    iq_cases(tmp_path)
    log = tmp_path / "iq_blocks_fs" / "spec" / "iqblocks" / "fs" / "command.log"
    text = log.read_text()
    if damage == "block missing":
        log.write_text(text.replace("cold_ua", "colt_ua"))
    elif damage == "blocks short":
        log.write_text(text.replace("reference_ua = 2.94", "reference_ua = 2.90"))
    elif damage == "negative block":
        log.write_text(text.replace("reference_ua = 2.94", "reference_ua = 2.99").replace("shifters_ua = 0.0",
                                                                                         "shifters_ua = -0.05"))
    else:
        log.write_text(text.replace("ivdda_ua = 3.72", "ivdda_ua = 3.76").replace("reference_ua = 2.94",
                                                                                  "reference_ua = 2.98"))
    with pytest.raises(records.RecordError):
        records.process_tables(tmp_path)

# LVL change and dip records
# ------------------------------------------------------------------------------
LVL_LOG = """assert_us = 3.036
release_decl_us = 2.487
release_resetn_us = 2.501
resetn_min_lvl1to0_v = 1.8
tap_margin_lvl1to0_mv = 69.72
resetn_min_lvl0to4_v = 1.8
tap_margin_lvl0to4_mv = 61.54
resetn_min_lvl4to0_v = 1.8
tap_margin_lvl4to0_mv = 69.76
window_us = 100.0
"""
GLITCH_LOG = """to2v0_filtered = 1
to2v0_pass_us = 2.642
to2v0_reset_us = 2.738
to2v0_late_us = 0.290
to2v0_runs = 9
to2v376_filtered = 0
to2v376_reset_us = 0.1
to2v376_late_us = 0.120
to2v376_runs = 1
"""


def record_folders(root, prefix, bench, log, temps=None):
    """Run folders as mk/datasheet.mk leaves them, every corner and temperature with the same log."""
    (root / f"{prefix}.commit").write_text("91baec7\n")
    for corner in records.CORNERS:
        for temp in temps or [27]:
            name = f"{corner}_temp_{temp:.1f}" if temps else corner
            point = root / f"{prefix}_{corner}" / "spec" / bench / name
            point.mkdir(parents=True)
            (point / "header.spice").write_text(f"* {name}\n.temp {temp}\n.param vdd=1.8\n")
            (point / "command.log").write_text(log)
    return root


def test_lvl_record_reads_every_corner(tmp_path):
    rows = records.lvl_records(record_folders(tmp_path, "lvl", "lvlsettle", LVL_LOG))
    assert [row["corner"] for row in rows] == list(records.CORNERS)
    assert rows[0]["assert_us"] == 3.036
    assert rows[0]["release_resetn_us"] == 2.501
    assert rows[0]["tap_margin_mv"] == 61.54
    assert rows[0]["commit"] == "91baec7"


def test_glitch_record_reads_both_bottoms(tmp_path):
    rows = records.glitch_records(record_folders(tmp_path, "glitch", "glitch", GLITCH_LOG, [85, 27]))
    assert len(rows) == 2 * 2 * len(records.CORNERS)
    assert [(row["temp"], round(row["bottom_v"], 3)) for row in rows[:4]] == [(27, 2.0), (27, 2.376), (85, 2.0),
                                                                                (85, 2.376)]
    deep, shallow = rows[0], rows[1]
    assert deep["bottom_v"] == 2.0 and (deep["pass_us"], deep["reset_us"]) == (2.642, 2.738)
    assert shallow["bottom_v"] == pytest.approx(2.376) and shallow["pass_us"] is None


@pytest.mark.parametrize("kind, bench, log", [("lvl", "lvlsettle", LVL_LOG), ("glitch", "glitch", GLITCH_LOG)])
@pytest.mark.parametrize("damage", ["missing", "garbled", "cut", "failed", "no commit"])
def test_missing_or_garbled_log_fails(tmp_path, kind, bench, log, damage):
    root = record_folders(tmp_path, kind, bench, log)
    logs = sorted(root.glob(f"{kind}_ss_cold/spec/{bench}/*/command.log"))
    if damage == "missing":
        logs[0].unlink()
    elif damage == "garbled":
        logs[0].write_text(log.replace("= 2.", "= 2..", 1))
    elif damage == "cut":
        logs[0].write_text(log[:len(log) // 2].rsplit("\n", 2)[0] + "\n")
    elif damage == "failed":
        logs[0].write_text(log + "error: ngspice failed\n")
    else:
        (root / f"{kind}.commit").unlink()
    with pytest.raises(records.RecordError):
        (records.lvl_records if kind == "lvl" else records.glitch_records)(root)


def test_glitch_pass_above_its_reset_fails(tmp_path):
    log = GLITCH_LOG.replace("to2v0_pass_us = 2.642", "to2v0_pass_us = 2.8")
    root = record_folders(tmp_path, "glitch", "glitch", log)
    with pytest.raises(records.RecordError):
        records.glitch_records(root)
