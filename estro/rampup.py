# ------------------------------------------------------------------------------
# rampup.py  Power-up from zero on slow ramps
# ------------------------------------------------------------------------------
"""Command bench `rampup` of signoff/estro.toml, LVL 1, TRIM 8, at the run's
corner. Every power-up starts from VDDA = 0 with no operating-point seeds. The slow
rising trip is read from a settled operating point, as the other trips are.

Usage: python3 -m estro.rampup
"""
import sys

from . import nodesets, spice, tester, trimbench, wholedeck

LVL         = 1
LEVEL       = 2.64                      # V, the level of LVL 1
TOP         = 3.3                       # V, the end of every ramp from zero
RAMPS       = (1.5e-3, 3e-3, 10e-3, 30e-3)   # s, 0 to TOP
POINTS      = 500                       # time steps at most along a ramp
WAIT        = 10e-3                     # s at TOP for RESETN to rise
SLOW_START  = 0.97 * LEVEL              # V, the slow rising ramp starts 3% below the level
SLOW_END    = 1.06 * LEVEL
SLOW_SETTLE = 1e-3                      # s at SLOW_START before the slow ramp
BAND_SLEW   = TOP / 3e-3                # V/s, the 3 ms ramp's slew
BAND_BELOW  = 15e-3                     # V under the rising trip, inside the 30 mV the hysteresis row keeps
BAND_HOLD   = 30e-3                     # s
BAND_TMAX   = 50e-6                     # s, DEC_L is read, not a crossing


def first_rise(waves, threshold, signal="resetn"):
    """Time of the first rise of signal through threshold, which must start below it."""
    values = getattr(waves, signal)
    if values[0] >= threshold:
        raise tester.TesterError(f"{signal.upper()} is high at VDDA = 0")
    return wholedeck.crossing(waves.times, values, threshold, True, 0.0)


def low_seeds(vdda, cold):
    """{node: volts} of the string, plates and VREF at vdda, with BIAS_OK up and the decision unseeded."""
    return {"xtop.bias_ok": vdda, **nodesets.values(vdda, LVL, decision="", comparator="", cold=cold)}


def slow_rising_trip(bench, threshold):
    """Rising trip at 1 V/s from the operating point 3% below the level."""
    ramp = (SLOW_END - SLOW_START) / trimbench.SLOW_RATE
    points = [(0, SLOW_START), (SLOW_SETTLE, SLOW_START), (SLOW_SETTLE + ramp, SLOW_END)]
    waves = wholedeck.transient(bench, f"slow rise from {SLOW_START:.4f} V, {bench.temp:g} C", points, [(0, LVL)],
                                SLOW_SETTLE + ramp, trimbench.TMAX,
                                seeds=low_seeds(SLOW_START, bench.temp < trimbench.COLD_BELOW),
                                halt=f"stop when time gt {SLOW_SETTLE:.9g} when v(resetn) gt {threshold:g}")
    begin = trimbench.first_sample(waves.times, SLOW_SETTLE)
    if max(waves.resetn[:begin + 1]) >= threshold:
        raise tester.TesterError(f"RESETN is high before the slow ramp starts at {SLOW_START:.4f} V")
    trip, state = tester.read_trip(waves.times[begin:], waves.vdda[begin:], waves.resetn[begin:], threshold,
                                   falling=False)
    if state != "crossed":
        raise tester.TesterError(f"no rising trip on the slow ramp to {SLOW_END:.4f} V ({state})")
    return trip


def ramp_release(bench, duration, threshold):
    """VDDA at RESETN's first rise on a ramp from zero to TOP in duration, test mode."""
    points = [(0, 0), (duration, TOP)]
    waves = wholedeck.transient(bench, f"0 to {TOP:g} V in {duration * 1e3:g} ms, {bench.temp:g} C", points,
                                [(0, LVL)], duration + WAIT, duration / POINTS, seeds={},
                                halt=f"stop when time gt {duration / 10:.9g} when v(resetn) gt {threshold:g}")
    release, state = tester.read_trip(waves.times, waves.vdda, waves.resetn, threshold, falling=False)
    if state == "before":
        raise tester.TesterError("RESETN is high at VDDA = 0")
    if state != "crossed":
        raise tester.TesterError(f"RESETN did not rise within {WAIT * 1e3:g} ms of the {duration * 1e3:g} ms ramp's end")
    return release


def band_hold(bench, rising, threshold):
    """Highest DEC_L with VDDA raised from zero into the hysteresis band and held there, normal mode."""
    band = rising - BAND_BELOW
    reach = band / BAND_SLEW
    points = [(0, 0), (reach, band), (reach + BAND_HOLD, band)]
    waves = wholedeck.transient(bench, f"0 to {band:.4f} V at {BAND_SLEW * 1e-3:.2f} V/ms, held, {bench.temp:g} C",
                                points, [(0, LVL)], reach + BAND_HOLD, BAND_TMAX, seeds={}, test=False)
    tester.check_complete(waves.vdda, band)
    if waves.times[-1] < (reach + BAND_HOLD) * (1 - 1e-9):
        raise tester.TesterError(f"the run stops at {waves.times[-1]:g} s, short of the hold's end")
    first_rise(waves, threshold, "dec_l")
    return band, max(waves.dec_l)


def main():
    try:
        bench = trimbench.Bench()
        threshold = bench.vcore / 2

        rising = slow_rising_trip(bench, threshold)
        print(f"rise_slow_v = {rising:.5f}")

        margins = []
        for duration in RAMPS:
            release = ramp_release(bench, duration, threshold)
            name = f"{duration * 1e3:g}".replace(".", "p")
            margins.append(1e3 * (release - rising))
            print(f"rise_{name}ms_v = {release:.5f}")
            print(f"margin_{name}ms_mv = {margins[-1]:.2f}")
        print(f"ramp_margin_mv = {min(margins):.2f}")

        band, highest = band_hold(bench, rising, threshold)
        print(f"band_vdda_v = {band:.5f}")
        print(f"band_decl_v = {highest:.4f}")
    except (tester.TesterError, spice.SimulationError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
