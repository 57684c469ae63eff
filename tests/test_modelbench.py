# ------------------------------------------------------------------------------
# test_modelbench.py  Model fit readings on known signals
# ------------------------------------------------------------------------------
import math

import pytest

from estro import modelbench, tester, trimbench

TEMPS = [-40.0 + index for index in range(126)]


def reference_curve(tc1=40e-6, tc2=-1.2e-7, room=0.48):
    return [room + tc1 * (temp - 27) + tc2 * (temp - 27) ** 2 for temp in TEMPS]


def codes(step=4.3e-3):
    return {code: 0.48 + step * (code - 8) for code in range(16)}


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def test_reference_fit_recovers_its_law():
    parameters, residual = modelbench.fit_reference(codes(), TEMPS, reference_curve())
    assert parameters["vref_27"] == pytest.approx(0.48, abs=1e-9)
    assert parameters["vref_tc1"] == pytest.approx(40e-6, rel=1e-6)
    assert parameters["vref_tc2"] == pytest.approx(-1.2e-7, rel=1e-6)
    assert parameters["trim_step"] == pytest.approx(4.3e-3, rel=1e-9)
    assert residual < 1e-12


def test_reference_fit_keeps_the_sign_of_the_slope():
    parameters, _ = modelbench.fit_reference(codes(), TEMPS, reference_curve(tc1=-40e-6, tc2=0.0))
    assert parameters["vref_tc1"] == pytest.approx(-40e-6, rel=1e-6)


def test_reference_fit_refuses_a_missing_code_or_a_falling_trim():
    partial = codes()
    del partial[15]
    with pytest.raises(tester.TesterError):
        modelbench.fit_reference(partial, TEMPS, reference_curve())
    with pytest.raises(tester.TesterError):
        modelbench.fit_reference(codes(step=-4.3e-3), TEMPS, reference_curve())
    with pytest.raises(tester.TesterError):
        modelbench.fit_reference(codes(), [temp + 0.5 for temp in TEMPS], reference_curve())


def test_string_law():
    temps = [0.0, 27.0, 85.0]
    taus = [70e-9 * math.exp(-0.035 * (temp - 27)) for temp in temps]
    fitted = modelbench.fit_string(temps, taus)
    assert fitted["tau_div_27"] == pytest.approx(70e-9, rel=1e-9)
    assert fitted["tau_div_slope"] == pytest.approx(-0.035, rel=1e-9)
    with pytest.raises(tester.TesterError):
        modelbench.fit_string(temps, [70e-9, -1e-9, 10e-9])


# ------------------------------------------------------------------------------
# Divider ramp
# ------------------------------------------------------------------------------
def lagged_ramp(tau, ratio=2 / 11, rate=23e3, start=3.3, stop=2.56, points=2000):
    """VDDA held, then falling at rate; TAP a first-order lag of ratio times VDDA."""
    begin = 1e-6
    end = begin + (start - stop) / rate
    times = [end * index / (points - 1) for index in range(points)]
    vdda = [start if time < begin else start - rate * (time - begin) for time in times]
    tap = []
    for time in times:
        since = max(0.0, time - begin)
        tap.append(ratio * (start - rate * (since - tau * (1 - math.exp(-since / tau)))))
    return times, vdda, tap


@pytest.mark.parametrize("tau", [20e-9, 400e-9])
def test_ramp_lag_of_a_first_order_lag(tau):
    lag = modelbench.ramp_lag(*lagged_ramp(tau), 2.64, 2 / 11)
    assert lag == pytest.approx(23e3 * tau, rel=2e-3)


def test_ramp_lag_of_a_leading_tap_is_negative():
    times, vdda, tap = lagged_ramp(400e-9)
    ahead = [2 * (2 / 11) * volts - value for volts, value in zip(vdda, tap)]
    lag = modelbench.ramp_lag(times, vdda, ahead, 2.64, 2 / 11)
    assert lag == pytest.approx(-23e3 * 400e-9, rel=2e-3)


def test_ramp_lag_refuses_a_garbled_run():
    times, vdda, tap = lagged_ramp(100e-9)
    with pytest.raises(tester.TesterError):
        modelbench.ramp_lag(times, vdda, tap[:-5], 2.64, 2 / 11)
    with pytest.raises(tester.TesterError):
        modelbench.ramp_lag(times, vdda, tap[:-1] + [float("nan")], 2.64, 2 / 11)
    with pytest.raises(tester.TesterError):
        modelbench.ramp_lag(times, vdda, tap, 2.50, 2 / 11)
    with pytest.raises(tester.TesterError):
        modelbench.ramp_lag(times, vdda, tap, 2.64, 0.0)


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
def comparator_run(fall=-6e-3, rise=4e-3, delay=2e-6, vref=0.48, vcore=1.8, swapped=False):
    points, marks = modelbench.comparator_points(vref)
    end = points[-1][0]
    times = [end * index / 40000 for index in range(40001)]

    def source(moment):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= moment <= t1:
                return v0 + (v1 - v0) * (moment - t0) / (t1 - t0) if t1 > t0 else v1
        return points[-1][1]

    vin = [source(time) - vref for time in times]
    # an ideal hysteresis comparator, its output late by delay
    state, decided = True, []
    for value in vin:
        state = value > fall if state else value > rise
        decided.append(state)
    dec = []
    for time in times:
        index = max(0, min(len(times) - 1, round((time - delay) / (end / 40000))))
        high = decided[index] if time >= delay else True
        dec.append(vcore * (not high if swapped else high))
    return times, vin, dec, vcore / 2, marks


def test_comparator_thresholds_and_delay():
    vin_fall, vin_rise, delay = modelbench.comparator_figures(*comparator_run())
    slow_step = modelbench.COMP_SLOW * 2e-6
    assert vin_fall == pytest.approx(-6e-3 - slow_step, abs=2e-5)
    assert vin_rise == pytest.approx(4e-3 + slow_step, abs=2e-5)
    assert delay == pytest.approx(2e-6, rel=0.02)


def test_comparator_with_an_inverted_output_fails():
    with pytest.raises(tester.TesterError):
        modelbench.comparator_figures(*comparator_run(swapped=True))


def test_comparator_that_never_switches_fails():
    times, vin, dec, half, marks = comparator_run()
    with pytest.raises(tester.TesterError):
        modelbench.comparator_figures(times, vin, [1.8] * len(times), half, marks)


def test_cold_edge():
    temps = [-40.0 + 2.5 * index for index in range(51)]
    cold = [2.64 if temp < -6.25 else 0.0 for temp in temps]
    assert modelbench.cold_edge(temps, cold, 2.64) == pytest.approx(-6.25, abs=1.3)
    with pytest.raises(tester.TesterError):
        modelbench.cold_edge(temps, [0.0] * len(temps), 2.64)
    with pytest.raises(tester.TesterError):
        modelbench.cold_edge(temps, [2.64] * len(temps), 2.64)


def test_echoed_needs_exactly_one_value():
    assert modelbench.echoed("x = 1\nvref_code3 = 0.4671\n", "vref_code3") == pytest.approx(0.4671)
    with pytest.raises(tester.TesterError):
        modelbench.echoed("vref_code3 = \n", "vref_code3")
    with pytest.raises(tester.TesterError):
        modelbench.echoed("vref_code3 = 1\nvref_code3 = 2\n", "vref_code3")


# ------------------------------------------------------------------------------
# Model equations
# ------------------------------------------------------------------------------
def parameters(**changes):
    values = {"vref_27": 0.48, "vref_tc1": 40e-6, "vref_tc2": 0.0, "trim_step": 4.3e-3, "hyst_in": 10e-3,
              "vos": 0.0, "div_gain": 1.0, "tau_div_27": 70e-9, "tau_div_slope": -0.035, "tau_cold": 0.0,
              "cold_below": -7.0, "tau_comp": 3e-6}
    return values | changes


def test_model_trip_is_vref_times_half_the_units_less_half_the_hysteresis():
    assert modelbench.model_trip(parameters(), 27.0, lvl=1, code=8) == pytest.approx((0.48 - 5e-3) * 5.5)
    assert modelbench.model_trip(parameters(), 27.0, lvl=4, code=8) == pytest.approx((0.48 - 5e-3) * 4)
    assert modelbench.model_trip(parameters(), 27.0, lvl=6, code=8) == pytest.approx((0.48 - 5e-3) * 6)
    assert modelbench.model_trip(parameters(), 27.0, lvl=1, code=9) == pytest.approx((0.4843 - 5e-3) * 5.5)
    assert modelbench.model_trip(parameters(), 85.0) > modelbench.model_trip(parameters(), 27.0)


def test_model_hysteresis_is_ptat():
    assert modelbench.model_hyst(parameters(), 27.0) == pytest.approx(10e-3)
    assert modelbench.model_hyst(parameters(), -40.0) == pytest.approx(10e-3 * 233.15 / 300.15)
    flat = parameters(vref_tc1=0.0, trim_step=0.0)
    assert modelbench.model_trip(flat, -40.0) - modelbench.model_trip(flat, 27.0) == pytest.approx(
        5.5 * 5e-3 * 67 / 300.15)


# ------------------------------------------------------------------------------
# Model rig (runs the compiled model in ngspice)
# ------------------------------------------------------------------------------
def test_model_rig_reads_the_model_trip(tmp_path):
    rig = modelbench.ModelRig(parameters(), tmp_path, 1.8)
    expected = modelbench.model_trip(parameters(), 27.0)
    trip, state = rig.falling_trip(27.0, 1, 8, expected * 1.03, expected * 0.97)
    assert state == "crossed"
    assert trip == pytest.approx(expected, abs=0.5e-3)


def test_model_rig_reads_a_trip_above_the_ramp_as_before(tmp_path):
    rig = modelbench.ModelRig(parameters(), tmp_path, 1.8)
    expected = modelbench.model_trip(parameters(), 27.0)
    assert rig.falling_trip(27.0, 1, 8, expected * 0.99, expected * 0.9)[1] == "before"


def test_search_on_the_model_rig_finds_the_nearest_code(tmp_path):
    rig = modelbench.ModelRig(parameters(), tmp_path, 1.8)
    trips = {code: modelbench.model_trip(parameters(), 27.0, code=code) for code in range(16)}
    nearest = min(trips, key=lambda code: abs(trips[code] - 2.64))
    code, measured = trimbench.search(rig)
    assert code == nearest
    for each, trip in measured.items():
        assert trip == pytest.approx(trips[each], abs=1e-3)


# ------------------------------------------------------------------------------
# Slow windows
# ------------------------------------------------------------------------------
def window_run(fall=-4.8e-3, rise=4.3e-3, first=(-5.4e-3, 5.0e-3), vref=0.48, vcore=1.8, flipped=False):
    points, marks = modelbench.window_points(vref, *first)
    end = points[-1][0]
    count = 200000
    times = [end * index / count for index in range(count + 1)]
    index, vin = 0, []
    for time in times:
        while points[index + 1][0] < time:
            index += 1
        (t0, v0), (t1, v1) = points[index], points[index + 1]
        vin.append((v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1) - vref)
    state, dec = True, []
    for value in vin:
        state = value > fall if state else value > rise
        dec.append(vcore * (state != flipped))
    return times, vin, dec, vcore / 2, marks


def test_window_reads_thresholds_ahead_of_the_first_reading():
    fall, rise = modelbench.window_thresholds(*window_run())
    assert fall == pytest.approx(-4.8e-3, abs=2e-6)
    assert rise == pytest.approx(4.3e-3, abs=2e-6)


def test_window_that_opens_after_the_switch_fails():
    # a threshold further ahead than the window's start switches on the fast approach
    with pytest.raises(tester.TesterError):
        modelbench.window_thresholds(*window_run(fall=-3.0e-3))


def test_window_with_an_inverted_output_fails():
    with pytest.raises(tester.TesterError):
        modelbench.window_thresholds(*window_run(flipped=True))
