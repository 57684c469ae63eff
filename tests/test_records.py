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
