# ------------------------------------------------------------------------------
# tester.py  Production trim search and trip reading
# ------------------------------------------------------------------------------
"""Reads a trip point from a ramp and binary-searches TRIM onto a target level.

The same procedure runs on the transistors (estro.trimbench) and on the model
(estro.modelbench), each through a rig.
"""
import math

CODES = range(16)
UNTRIMMED = 8


class TesterError(RuntimeError):
    """A waveform or a search that cannot give a trustworthy answer."""


# ------------------------------------------------------------------------------
# Trip reading
# ------------------------------------------------------------------------------
RIPPLE = 1e-3   # V of VDDA that load steps on the source impedance may move it back


def read_trip(times, vdda, resetn, threshold, falling=True):
    """VDDA where RESETN first crosses threshold on a monotonic ramp of VDDA.

    falling=True expects VDDA to fall and RESETN to go low; otherwise VDDA
    rises and RESETN goes high. Returns (trip volts, state) where state is
    "crossed", "before" (RESETN already past the threshold at the start) or
    "after" (the ramp ended without a crossing). A waveform that is empty,
    unequal in length, not moving in the expected direction, or cut off
    before its ramp is done raises TesterError.
    """
    count = len(times)
    if count < 3 or len(vdda) != count or len(resetn) != count:
        raise TesterError("the waveform is empty or its columns differ in length")
    if any(not math.isfinite(value) for value in (*times, *vdda, *resetn)):
        raise TesterError("the waveform holds a value that is not a number")
    if times[-1] <= times[0] or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise TesterError("the waveform's time runs backwards")
    swing = vdda[-1] - vdda[0]
    if (swing >= 0) if falling else (swing <= 0):
        raise TesterError("VDDA moves the other way from the ramp that was asked for")
    step = -1 if falling else 1
    if any((later - earlier) * step < -RIPPLE for earlier, later in zip(vdda, vdda[1:])):
        raise TesterError("VDDA is not monotonic over the ramp")

    def asserted(value):
        return value < threshold if falling else value > threshold

    if asserted(resetn[0]):
        return vdda[0], "before"
    for index in range(1, count):
        if asserted(resetn[index]):
            share = (threshold - resetn[index - 1]) / (resetn[index] - resetn[index - 1])
            return vdda[index - 1] + share * (vdda[index] - vdda[index - 1]), "crossed"
    return vdda[-1], "after"


def check_complete(vdda, end_volts, tolerance=1e-3):
    """A ramp that stopped short of end_volts was cut off, and its answer is void."""
    if abs(vdda[-1] - end_volts) > tolerance:
        raise TesterError(f"the waveform stops at {vdda[-1]:.4f} V, short of the ramp's end at {end_volts:.4f} V")


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------
def search(measure, target, codes=CODES):
    """Binary search for the code whose falling trip is nearest target.

    measure(code) returns the trip in volts and must rise with the code. The
    search ends by measuring both codes that bracket the target and keeps the
    nearer one; on an exact tie it keeps the lower code, whichever was
    measured first. Returns (code, trips) with every measured trip by code.
    """
    codes = sorted(codes)
    trips = {}

    def trip(code):
        if code not in trips:
            value = measure(code)
            if not math.isfinite(value):
                raise TesterError(f"code {code} gave no trip")
            trips[code] = value
        return trips[code]

    low, high = 0, len(codes) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if trip(codes[middle]) < target:
            low = middle
        else:
            high = middle
    below, above = codes[low], codes[high]
    errors = {code: abs(trip(code) - target) for code in (below, above)}
    if trip(above) < trip(below):
        raise TesterError(f"the trip falls from code {below} to code {above}, so the trim is not monotonic")
    chosen = min((below, above), key=lambda code: (errors[code], code))
    return chosen, dict(sorted(trips.items()))


def trip_error_pct(trip, level):
    return 100.0 * (trip - level) / level


# ------------------------------------------------------------------------------
# Search on a rig
# ------------------------------------------------------------------------------
def trim_search(rig, target, lvl, temp, rate, tmax, settle, margin=0.03, span=0.03):
    """Binary search of TRIM through a rig, the transistors or the model.

    rig.falling_trip(temp, lvl, code, start, stop, rate=, tmax=, settle=)
    returns (trip, state) as read_trip does, on a ramp from the settled state
    at start down to stop. A trip above the ramp reads as its start, and none
    as its end, so the search still moves the right way.
    """
    high, low = target * (1 + margin), target * (1 - span)

    def measure(code):
        trip, state = rig.falling_trip(temp, lvl, code, high, low, rate=rate, tmax=tmax, settle=settle)
        return {"before": high, "after": low}.get(state, trip)

    return search(measure, target)
