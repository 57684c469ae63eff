# ------------------------------------------------------------------------------
# lvlsettle.py  RESETN after a LVL change at steady VDDA
# ------------------------------------------------------------------------------
"""Command bench `lvlsettle` of records/datasheet.toml, TRIM 8, test mode, at
the run's temperature.

Usage: python3 -m estro.lvlsettle
"""
import sys

from . import spice, tester, trimbench, wholedeck

CHANGE          = 20e-6                    # s, first LVL edge after the settled start
LOW_VDDA        = 2.5                      # V, between the 2.40 and 2.64 V levels
HIGH_VDDA       = 3.3                      # V, above every level
WAIT            = 20e-3                    # s, longest wait for an assert or a release
SHORTEST_WINDOW = 100e-6                   # s, after each change at HIGH_VDDA
TMAX            = 1e-6
CHANGES         = ((1, 0), (0, 4), (4, 0))  # LVL from and to at HIGH_VDDA


def changed(waves, moment, threshold, rising, signal="resetn"):
    """Time from moment to the first crossing of signal, which must start on the other side."""
    values = getattr(waves, signal)
    if waves.times[-1] <= moment:
        raise tester.TesterError(f"the run stops at {waves.times[-1]:g} s, before the LVL edge")
    before = trimbench.first_sample(waves.times, moment) - 1
    if before < 0 or (values[before] > threshold) == rising:
        raise tester.TesterError(f"{signal.upper()} is already {'high' if rising else 'low'} before the LVL edge")
    crossed = wholedeck.crossing(waves.times, values, threshold, rising, moment)
    if crossed is None:
        raise tester.TesterError(f"{signal.upper()} did not {'rise' if rising else 'fall'} "
                                 f"within {waves.times[-1] - moment:g} s of the LVL edge")
    return crossed - moment


def lowest(waves, start, end, values):
    """Lowest of values from the first sample at or after start to the last at or before end."""
    if waves.times[-1] < end * (1 - 1e-9):
        raise tester.TesterError(f"the run stops at {waves.times[-1]:g} s, short of {end:g} s")
    chosen = [value for time, value in zip(waves.times, values) if start <= time <= end * (1 + 1e-9)]
    if not chosen:
        raise tester.TesterError(f"no sample between {start:g} and {end:g} s")
    return min(chosen)


def main():
    try:
        bench = trimbench.Bench()
        threshold = bench.vcore / 2

        # LVL 2 to 1 at 2.5 V: RESETN falls
        waves = wholedeck.transient(bench, f"LVL 2 to 1 at {LOW_VDDA:g} V, {bench.temp:g} C", [(0, LOW_VDDA)],
                                    [(0, 2), (CHANGE, 1)], CHANGE + WAIT, TMAX,
                                    halt=f"stop when time gt {CHANGE:.12g} when v(resetn) lt {threshold:g}")
        assert_time = changed(waves, CHANGE, threshold, False)
        print(f"assert_us = {1e6 * assert_time:.3f}")

        # LVL 1 to 2 at 2.5 V: DEC_L and RESETN rise
        waves = wholedeck.transient(bench, f"LVL 1 to 2 at {LOW_VDDA:g} V, {bench.temp:g} C", [(0, LOW_VDDA)],
                                    [(0, 1), (CHANGE, 2)], CHANGE + WAIT, TMAX,
                                    halt=f"stop when time gt {CHANGE:.12g} when v(resetn) gt {threshold:g}")
        print(f"release_decl_us = {1e6 * changed(waves, CHANGE, threshold, True, 'dec_l'):.3f}")
        print(f"release_resetn_us = {1e6 * changed(waves, CHANGE, threshold, True):.3f}")

        # LVL 1 to 0 to 4 to 0 at 3.3 V, each held twice as long as the assert took
        window = max(SHORTEST_WINDOW, 2 * assert_time)
        steps = [(0, CHANGES[0][0])] + [(CHANGE + index * window, after) for index, (_, after) in enumerate(CHANGES)]
        waves = wholedeck.transient(bench, f"LVL {', '.join(str(lvl) for _, lvl in steps)} at {HIGH_VDDA:g} V, "
                                    f"{bench.temp:g} C", [(0, HIGH_VDDA)], steps, CHANGE + len(CHANGES) * window, TMAX)
        if waves.times[-1] < steps[-1][0] + window * (1 - 1e-9):
            raise tester.TesterError(f"the run stops at {waves.times[-1]:g} s, short of its last window")
        margins = [tap - vref for tap, vref in zip(waves.tap, waves.vref)]
        for (_, before), (moment, after) in zip(steps, steps[1:]):
            changed_at = trimbench.first_sample(waves.times, moment) - 1
            if waves.resetn[changed_at] < threshold:
                raise tester.TesterError(f"RESETN is low before LVL {before} changes to {after}")
            print(f"resetn_min_lvl{before}to{after}_v = {lowest(waves, moment, moment + window, waves.resetn):.4f}")
            print(f"tap_margin_lvl{before}to{after}_mv = {1e3 * lowest(waves, moment, moment + window, margins):.2f}")
        print(f"window_us = {1e6 * window:.1f}")
    except (tester.TesterError, spice.SimulationError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
