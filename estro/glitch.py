# ------------------------------------------------------------------------------
# glitch.py  Longest VDDA dip that RESETN rides through
# ------------------------------------------------------------------------------
"""Command bench `glitch` of records/datasheet.toml: dips from 3.3 V at the
2.64 V level, TRIM 8, test mode, at the run's temperature. A dip resets when
RESETN falls below VCORE/2.

Usage: python3 -m estro.glitch
"""
import math
import sys

from . import spice, tester, trimbench, wholedeck

LVL              = 1
START            = 3.3                                    # V, settled before the dip
BOTTOMS          = {"to2v0": 2.0, "to2v376": 0.9 * 2.64}  # V, flat bottom of the dip
EDGE             = 100e-9                                 # s, dip fall and rise
SETTLE           = 2e-6                                   # s before the dip
AFTER            = 10e-6                                  # s watched after VDDA is back
SHORTEST         = 100e-9                                 # s, flat bottom
LONGEST          = 1e-3
STEPS            = 8
TMAX             = 0.5e-6
BOTTOM_TOLERANCE = 0.01                                   # V, VDDA against its source
SEED_TOLERANCE   = 1e-3                                   # V, TAP at the start against the seeds


def bisect(resets, shortest, longest, steps):
    """(longest flat bottom that did not reset, shortest that did), halving on a log scale.

    resets(duration) returns True when that dip resets. The shortest is tried
    first; if it resets, no dip is filtered and the first item is None. The
    longest is tried only when no step reset, and must reset.
    """
    if resets(shortest):
        return None, shortest
    passed, failed, proven = shortest, longest, False
    for _ in range(steps):
        middle = math.sqrt(passed * failed)
        if resets(middle):
            failed, proven = middle, True
        else:
            passed = middle
    if not proven and not resets(longest):
        raise tester.TesterError(f"a flat bottom of {longest:g} s did not reset")
    return passed, failed


def read_dip(times, vdda, resetn, start, stop, bottom, threshold):
    """Time of RESETN's first fall below threshold after start, or None when it stayed high.

    RESETN must be high at start. A run without a fall must reach stop and
    its VDDA must have reached bottom; otherwise it was cut short or the dip
    was not the one asked for.
    """
    count = len(times)
    if count < 3 or len(vdda) != count or len(resetn) != count:
        raise tester.TesterError("the waveform is empty or its columns differ in length")
    if any(not math.isfinite(value) for value in (*times, *vdda, *resetn)):
        raise tester.TesterError("the waveform holds a value that is not a number")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise tester.TesterError("the waveform's time runs backwards")
    if times[-1] < start:
        raise tester.TesterError(f"the run ends at {times[-1]:g} s, before the dip")
    begin = trimbench.first_sample(times, start)
    if resetn[begin] < threshold:
        raise tester.TesterError("RESETN is already low when the dip begins")
    fall = wholedeck.crossing(times, resetn, threshold, False, start)
    if fall is not None:
        return fall
    if times[-1] < stop * (1 - 1e-9):
        raise tester.TesterError(f"the run stops at {times[-1]:g} s without a fall, short of its end at {stop:g} s")
    if min(vdda[begin:]) > bottom + BOTTOM_TOLERANCE:
        raise tester.TesterError(f"VDDA stays above {min(vdda[begin:]):.3f} V, short of the dip's {bottom:.3f} V")
    return None


class Dips:
    """Dips to one bottom from the settled state seeds, each its own run; the falls after VDDA is back are kept."""

    def __init__(self, bench, bottom, seeds):
        self.bench, self.bottom, self.seeds = bench, bottom, seeds
        self.runs, self.late = 0, []

    def resets(self, duration):
        back = SETTLE + 2 * EDGE + duration
        stop = back + AFTER
        points = [(0, START), (SETTLE, START), (SETTLE + EDGE, self.bottom),
                  (SETTLE + EDGE + duration, self.bottom), (back, START)]
        threshold = self.bench.vcore / 2
        title = f"dip to {self.bottom:.4g} V for {duration:.4g} s at {self.bench.temp:g} C"
        waves = wholedeck.transient(self.bench, title, points, [(0, LVL)], stop, TMAX, seeds=self.seeds,
                                    halt=f"stop when time gt {SETTLE:.12g} when v(resetn) lt {threshold:g}")
        self.runs += 1
        settled = self.seeds["xtop.tap"]
        if abs(waves.tap[0] - settled) > SEED_TOLERANCE:
            raise tester.TesterError(f"TAP starts at {waves.tap[0]:.4f} V, not at the settled {settled:.4f} V")
        fall = read_dip(waves.times, waves.vdda, waves.resetn, SETTLE, stop, self.bottom, threshold)
        if fall is not None:
            self.late.append(fall - back)
        return fall is not None


def main():
    try:
        bench = trimbench.Bench()
        seeds = wholedeck.operating_point(bench, f"settled at {START:g} V, LVL {LVL}", START, LVL)
        for name, bottom in BOTTOMS.items():
            dips = Dips(bench, bottom, seeds)
            passed, failed = bisect(dips.resets, SHORTEST, LONGEST, STEPS)
            print(f"{name}_filtered = {0 if passed is None else 1}")
            if passed is not None:
                print(f"{name}_pass_us = {1e6 * passed:.4g}")
            print(f"{name}_reset_us = {1e6 * failed:.4g}")
            print(f"{name}_late_us = {1e6 * max(dips.late):.3f}")
            print(f"{name}_runs = {dips.runs}")
    except (tester.TesterError, spice.SimulationError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
