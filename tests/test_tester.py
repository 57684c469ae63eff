# ------------------------------------------------------------------------------
# test_tester.py  Trim search and trip reading
# ------------------------------------------------------------------------------
import pytest

from estro import tester

LEVEL = 2.64
STEP = 0.0264


def synthetic_trip(best_code, offset=0.0):
    """A trip curve 1% a code, exactly on the level at best_code."""
    return lambda code: LEVEL + (code - best_code) * STEP + offset


def ramp(start, stop, trip, points=201, falling=True, low=0.0, high=1.8):
    times = [index * 1e-3 for index in range(points)]
    vdda = [start + (stop - start) * index / (points - 1) for index in range(points)]
    if falling:
        resetn = [high if volts > trip else low for volts in vdda]
    else:
        resetn = [high if volts >= trip else low for volts in vdda]
    return times, vdda, resetn


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("best", [0, 3, 8, 11, 15])
def test_search_finds_known_code(best):
    code, trips = tester.search(synthetic_trip(best), LEVEL)
    assert code == best
    assert len(trips) <= 6


def test_search_keeps_nearer_bracket():
    # the level sits 0.3 of a step above code 5's trip, then 0.7
    code, _ = tester.search(synthetic_trip(5, offset=-0.3 * STEP), LEVEL)
    assert code == 5
    code, _ = tester.search(synthetic_trip(5, offset=-0.7 * STEP), LEVEL)
    assert code == 6


def test_search_nearer_in_both_orders():
    # unequal errors, the nearer one below the target and then above it
    below_nearer = {4: LEVEL - 0.001, 5: LEVEL + 0.020}
    above_nearer = {4: LEVEL - 0.020, 5: LEVEL + 0.001}

    def curve(table):
        return lambda code: table.get(code, LEVEL + (code - 4.5) * STEP)

    assert tester.search(curve(below_nearer), LEVEL)[0] == 4
    assert tester.search(curve(above_nearer), LEVEL)[0] == 5


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_search_tie_keeps_lower_code(order):
    # exact tie between codes 7 and 8; the measuring order must not matter
    table = {7: LEVEL - 0.01, 8: LEVEL + 0.01}
    seen = []

    def measure(code):
        seen.append(code)
        return table.get(code, LEVEL + (code - 7.5) * STEP)

    codes = list(tester.CODES) if order == "low_first" else list(reversed(tester.CODES))
    assert tester.search(measure, LEVEL, codes)[0] == 7


def test_search_saturates_at_the_ends():
    assert tester.search(synthetic_trip(-4), LEVEL)[0] == 0
    assert tester.search(synthetic_trip(20), LEVEL)[0] == 15


def test_search_refuses_falling_trim():
    with pytest.raises(tester.TesterError):
        tester.search(lambda code: LEVEL - (code - 8) * STEP, LEVEL)


def test_search_refuses_missing_trip():
    with pytest.raises(tester.TesterError):
        tester.search(lambda code: float("nan"), LEVEL)


def test_search_factor_of_two_step_is_seen():
    # a trim twice as coarse lands on another code
    code, _ = tester.search(lambda code: LEVEL + (code - 8) * 2 * STEP - 0.9 * STEP, LEVEL)
    assert code == 8


# ------------------------------------------------------------------------------
# Trip reading
# ------------------------------------------------------------------------------
def test_read_falling_trip():
    times, vdda, resetn = ramp(2.72, 2.56, 2.6345)
    trip, state = tester.read_trip(times, vdda, resetn, 0.9)
    assert state == "crossed"
    assert abs(trip - 2.6345) < 0.001


def test_read_rising_trip():
    times, vdda, resetn = ramp(2.56, 2.72, 2.6912, falling=False)
    trip, state = tester.read_trip(times, vdda, resetn, 0.9, falling=False)
    assert state == "crossed"
    assert abs(trip - 2.6912) < 0.001


def test_swapped_ramp_direction_fails():
    times, vdda, resetn = ramp(2.56, 2.72, 2.64, falling=False)
    with pytest.raises(tester.TesterError):
        tester.read_trip(times, vdda, resetn, 0.9, falling=True)
    times, vdda, resetn = ramp(2.72, 2.56, 2.64)
    with pytest.raises(tester.TesterError):
        tester.read_trip(times, vdda, resetn, 0.9, falling=False)


def test_trip_outside_window_is_reported():
    times, vdda, resetn = ramp(2.72, 2.56, 2.80)
    assert tester.read_trip(times, vdda, resetn, 0.9)[1] == "before"
    times, vdda, resetn = ramp(2.72, 2.56, 2.40)
    assert tester.read_trip(times, vdda, resetn, 0.9)[1] == "after"


def test_truncated_waveform_fails():
    times, vdda, resetn = ramp(2.72, 2.56, 2.60)
    cut = 120
    with pytest.raises(tester.TesterError):
        tester.check_complete(vdda[:cut], 2.56)
    with pytest.raises(tester.TesterError):
        tester.read_trip(times[:cut], vdda, resetn, 0.9)
    with pytest.raises(tester.TesterError):
        tester.read_trip([], [], [], 0.9)


def test_garbled_waveform_fails():
    times, vdda, resetn = ramp(2.72, 2.56, 2.60)
    resetn[50] = float("nan")
    with pytest.raises(tester.TesterError):
        tester.read_trip(times, vdda, resetn, 0.9)
    times, vdda, resetn = ramp(2.72, 2.56, 2.60)
    times[60] = times[58]
    with pytest.raises(tester.TesterError):
        tester.read_trip(times, vdda, resetn, 0.9)


def test_trip_error_sign():
    assert tester.trip_error_pct(2.7456, 2.64) == pytest.approx(4.0)
    assert tester.trip_error_pct(2.5344, 2.64) == pytest.approx(-4.0)


def test_non_monotonic_ramp_fails():
    times, vdda, resetn = ramp(2.72, 2.56, 2.60)
    vdda[80] += 0.01
    with pytest.raises(tester.TesterError):
        tester.read_trip(times, vdda, resetn, 0.9)


# ------------------------------------------------------------------------------
# Search through a rig
# ------------------------------------------------------------------------------
class FakeRig:
    """Trips 1% a code, best at one code; reads before or after when off the ramp."""

    def __init__(self, best):
        self.best = best
        self.calls = []

    def falling_trip(self, temp, lvl, code, start, stop, rate, tmax, settle):
        self.calls.append((temp, lvl, code, rate))
        trip = synthetic_trip(self.best)(code)
        if trip > start:
            return start, "before"
        if trip < stop:
            return stop, "after"
        return trip, "crossed"


@pytest.mark.parametrize("best, read", [(2, LEVEL * 1.03), (13, LEVEL * 0.97)])
def test_rig_search_reads_off_ramp_codes_as_the_ramp_ends(best, read):
    rig = FakeRig(best)
    code, trips = tester.trim_search(rig, LEVEL, 1, 27.0, 30.0, 10e-6, 0.1e-3)
    assert code == best
    assert trips[7] == pytest.approx(read)
    assert all(call[0] == 27.0 and call[1] == 1 and call[3] == 30.0 for call in rig.calls)
