# ------------------------------------------------------------------------------
# test_trimbench.py  Halted runs and their reading
# ------------------------------------------------------------------------------
import pytest

from estro import tester, trimbench

VCORE = 1.8
SETTLE = 1e-3


def bench():
    made = object.__new__(trimbench.Bench)
    made.vcore = VCORE
    return made


def fall(start, stop, trip, points=201, halted=False):
    """A settle window, then a ramp from start to stop. Halted, it ends as the
    deck's stop command ends it, at the first low sample two steps into the ramp."""
    times = [0.0, SETTLE / 2] + [SETTLE + index * 1e-4 for index in range(points)]
    vdda = [start, start] + [start + (stop - start) * index / (points - 1) for index in range(points)]
    resetn = [VCORE if volts > trip else 0.0 for volts in vdda]
    if halted:
        end = next((index + 1 for index, time in enumerate(times)
                    if time > SETTLE + 2e-4 and resetn[index] < VCORE / 2), len(times))
        times, vdda, resetn = times[:end], vdda[:end], resetn[:end]
    return times, vdda, resetn


def test_first_sample_is_at_or_after_the_moment():
    times = [0.0, 0.5e-3, 1e-3, 1.1e-3]
    assert trimbench.first_sample(times, 1e-3) == 2
    assert trimbench.first_sample(times, 0.6e-3) == 2
    assert trimbench.first_sample(times, 0.0) == 0


@pytest.mark.parametrize("halted", [False, True])
def test_halted_run_reads_the_same_trip(halted):
    trip, state = bench().read_fall(*fall(2.72, 2.56, 2.64, halted=halted), SETTLE, 2.56)
    assert state == "crossed"
    assert trip == pytest.approx(2.64, abs=1e-3)


def test_run_without_a_trip_must_reach_its_end():
    times, vdda, resetn = fall(2.72, 2.56, 2.50)
    assert bench().read_fall(times, vdda, resetn, SETTLE, 2.56)[1] == "after"
    with pytest.raises(tester.TesterError):
        bench().read_fall(times[:-20], vdda[:-20], resetn[:-20], SETTLE, 2.56)


def test_low_at_the_ramp_start_reads_before():
    times, vdda, resetn = fall(2.72, 2.56, 2.80, halted=True)
    assert bench().read_fall(times, vdda, resetn, SETTLE, 2.56) == (2.72, "before")
