# ------------------------------------------------------------------------------
# modelrecords.py  Model sweeps and trim searches by corner
# ------------------------------------------------------------------------------
"""Command benches of records/model.toml, run outside CI by make.

model:  fits the model at the corner, then sweeps its trip against level,
        code, temperature and ramp rate into CSV files.
tester: the 27 C trim search on the model fitted at the corner and on the
        transistors, into one CSV row each.

Usage: python3 -m estro.modelrecords model|tester OUTDIR
"""
import csv
import math
import os
import sys
from pathlib import Path

from . import modelbench, spice, tester, trimbench

LEVELS = trimbench.LEVELS
TEMPS = [-40.0 + 5.0 * index for index in range(26)]
RATES = [1.0, 10.0, 100.0, 1e3, 1e4, 23e3, 1e5]   # V/s, 1 V/s to 100 V/ms and the 100 us fall
RATE_TEMPS = (-40.0, 27.0, 85.0)
FALL_FROM = 3.3
FALL_TO = 1.0
NEAR = 0.01                                    # V above the trip, slow falls
STATIC_RATE = 0.1                              # V/s
STATIC_TMAX = 10e-6
POINTS = 2000                                  # time steps over a fast fall


def write(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(header)
        out.writerows(rows)
    print(f"wrote {path} ({len(rows)} rows)")


def slow_trip(rig, temp, lvl, code, parameters):
    expected = modelbench.model_trip(parameters, temp, lvl, code)
    trip, state = rig.falling_trip(temp, lvl, code, expected * (1 + trimbench.START_MARGIN),
                                   expected * (1 - trimbench.CHECK_SPAN))
    if state != "crossed":
        raise tester.TesterError(f"the model did not trip at LVL {lvl}, code {code}, {temp:g} C ({state})")
    return trip


def slowest(parameters, temp):
    """Longest time constant of the model at temp."""
    string = parameters["tau_div_27"] * math.exp(parameters["tau_div_slope"] * (temp - 27.0))
    return max(string, abs(parameters["tau_cold"]), parameters["tau_comp"])


def static_trip(rig, parameters, temp, lvl, code):
    """The model's own trip on a ramp slow enough that its lags leave under 1 uV.
    It sits about 0.1 mV from its equation, by the width of the decision."""
    expected = modelbench.model_trip(parameters, temp, lvl, code)
    trip, state = rig.falling_trip(temp, lvl, code, expected + NEAR, expected - NEAR, rate=STATIC_RATE,
                                   settle=max(1e-3, 20 * slowest(parameters, temp)), tmax=STATIC_TMAX)
    if state != "crossed":
        raise tester.TesterError(f"the model did not trip near {expected:.4f} V at {temp:g} C ({state})")
    return trip


def fall_trip(rig, parameters, temp, lvl, code, rate):
    """VDDA where DEC_L falls on a fall from 3.3 to 1.0 V at rate, and the
    ramp's start. A fall that takes a thousand of the model's time constants
    to reach the trip starts from its settled state 10 mV above the trip
    instead, where the same trip is read with fine steps."""
    static = modelbench.model_trip(parameters, temp, lvl, code)
    longest = slowest(parameters, temp)
    start, stop = FALL_FROM, FALL_TO
    if (FALL_FROM - static) / rate > 1000 * longest:
        start = static + NEAR
        stop = max(FALL_TO, static - NEAR - 20 * rate * longest)
    ramp = (start - stop) / rate
    trip, state = rig.falling_trip(temp, lvl, code, start, stop, rate=rate, settle=max(1e-3, 20 * longest),
                                   tmax=min(trimbench.TMAX, ramp / POINTS, longest / 5))
    if state != "crossed":
        raise tester.TesterError(f"the model did not trip on the {rate:g} V/s fall at {temp:g} C ({state})")
    return trip, start


def model_records(folder):
    bench = trimbench.Bench()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not corner:
        raise tester.TesterError("SIGNOFF_CORNER is not set; run this through signoff")
    parameters, _ = modelbench.fit_corner(bench)
    rig = modelbench.ModelRig(parameters, bench.folder, bench.vcore)
    code, _ = trimbench.search(rig)
    print(f"model_trim_code = {code}")
    write(folder / f"{corner}_parameters.csv", ["corner", "parameter", "value"],
          [[corner, name, f"{parameters[name]:.9g}"] for name in modelbench.PARAMETERS])

    rows = []
    for lvl, level in LEVELS.items():
        trip = slow_trip(rig, bench.temp, lvl, code, parameters)
        rows.append([corner, bench.temp, lvl, level, code, f"{trip:.5f}", f"{tester.trip_error_pct(trip, level):.3f}"])
    write(folder / f"{corner}_levels.csv", ["corner", "temp_c", "lvl", "level_v", "code", "trip_v", "error_pct"], rows)

    rows = []
    for each in modelbench.CODES:
        trip = slow_trip(rig, trimbench.TRIM_TEMP, modelbench.MATCH_LVL, each, parameters)
        rows.append([corner, trimbench.TRIM_TEMP, modelbench.MATCH_LVL, each, f"{trip:.5f}"])
    write(folder / f"{corner}_trim.csv", ["corner", "temp_c", "lvl", "code", "trip_v"], rows)

    rows = []
    for temp in TEMPS:
        for lvl, level in LEVELS.items():
            trip = slow_trip(rig, temp, lvl, code, parameters)
            rows.append([corner, temp, lvl, level, code, f"{trip:.5f}", f"{tester.trip_error_pct(trip, level):.3f}"])
    write(folder / f"{corner}_temperature.csv",
          ["corner", "temp_c", "lvl", "level_v", "code", "trip_v", "error_pct"], rows)

    rows = []
    level = LEVELS[modelbench.MATCH_LVL]
    for temp in RATE_TEMPS:
        static = static_trip(rig, parameters, temp, modelbench.MATCH_LVL, code)
        for rate in RATES:
            trip, start = fall_trip(rig, parameters, temp, modelbench.MATCH_LVL, code, rate)
            delay = (static - trip) / rate
            rows.append([corner, temp, modelbench.MATCH_LVL, code, f"{rate:g}", f"{start:.4f}", f"{static:.5f}",
                         f"{trip:.5f}", f"{1e3 * (level - trip):.2f}", f"{1e6 * delay:.4g}"])
    write(folder / f"{corner}_rate.csv", ["corner", "temp_c", "lvl", "code", "rate_v_per_s", "start_v",
                                         "static_trip_v", "trip_v", "below_level_mv", "delay_us"], rows)


def tester_records(folder):
    bench = trimbench.Bench()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not corner:
        raise tester.TesterError("SIGNOFF_CORNER is not set; run this through signoff")
    parameters, _ = modelbench.fit_corner(bench)
    rig = modelbench.ModelRig(parameters, bench.folder, bench.vcore)
    model_code, model_trips = trimbench.search(rig)
    transistor_code = bench.trim()
    transistor_trips = bench.search_trips
    print(f"model_code = {model_code}")
    print(f"transistor_code = {transistor_code}")
    rows = []
    for name, code, trips in (("model", model_code, model_trips), ("transistors", transistor_code, transistor_trips)):
        measured = " ".join(f"{each}:{trip:.5f}" for each, trip in trips.items())
        rows.append([corner, name, code, f"{trips[code]:.5f}", measured])
    write(folder / f"{corner}_tester.csv", ["corner", "rig", "code", "trip_v", "measured_codes"], rows)


def main():
    modes = {"model": model_records, "tester": tester_records}
    if len(sys.argv) != 3 or sys.argv[1] not in modes:
        sys.exit(__doc__.strip().splitlines()[-1])
    try:
        modes[sys.argv[1]](Path(sys.argv[2]).resolve())
    except (tester.TesterError, spice.SimulationError, OSError, ValueError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
