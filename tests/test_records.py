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
