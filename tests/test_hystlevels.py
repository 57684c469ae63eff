# ------------------------------------------------------------------------------
# test_hystlevels.py  Falling and rising trips of one ramp
# ------------------------------------------------------------------------------
import pytest

from estro import hystlevels, tester

VCORE = 1.8


def loop(fall, rise, start=2.75, bottom=2.48, top=2.85, points=401):
    """VDDA down to bottom and up to top; RESETN low from the falling to the rising trip."""
    down = [start + (bottom - start) * index / (points - 1) for index in range(points)]
    up = [bottom + (top - bottom) * index / (points - 1) for index in range(1, points)]
    vdda = down + up
    times = [1e-3 * index for index in range(len(vdda))]
    resetn, low = [], False
    for index, volts in enumerate(vdda):
        if index < points:
            low = low or volts < fall
        else:
            low = low and volts <= rise
        resetn.append(0.0 if low else VCORE)
    return times, vdda, resetn, times[points - 1]


def test_loop_reads_both_trips():
    times, vdda, resetn, turn = loop(2.60, 2.65)
    fall, rise = hystlevels.read_loop(times, vdda, resetn, turn, VCORE / 2)
    assert fall == pytest.approx(2.60, abs=2e-3)
    assert rise == pytest.approx(2.65, abs=2e-3)
    assert 1000 * (rise - fall) == pytest.approx(50, abs=3)


def test_loop_without_a_rise_fails():
    times, vdda, resetn, turn = loop(2.60, 2.90)
    with pytest.raises(tester.TesterError):
        hystlevels.read_loop(times, vdda, resetn, turn, VCORE / 2)


def test_run_cut_before_the_rise_fails():
    times, vdda, resetn, turn = loop(2.60, 2.65)
    end = times.index(turn)
    with pytest.raises(tester.TesterError):
        hystlevels.read_loop(times[:end], vdda[:end], resetn[:end], turn, VCORE / 2)


def test_start_already_low_fails():
    times, vdda, resetn, turn = loop(2.60, 2.65)
    with pytest.raises(tester.TesterError):
        hystlevels.read_loop(times, vdda, [0.0] * len(times), turn, VCORE / 2)
