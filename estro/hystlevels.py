# ------------------------------------------------------------------------------
# hystlevels.py  Falling and rising trips at every level
# ------------------------------------------------------------------------------
"""Command bench `hystlevels` of records/datasheet.toml: one slow ramp down and
up through each level at TRIM 8, test mode, at the run's temperature.

Usage: python3 -m estro.hystlevels
"""
import sys

from . import spice, tester, trimbench

CODE = 8
ABOVE = 0.04         # start and settled state above the level
BELOW = 0.06         # turning point below the level
TOP = 0.08           # end of the rising ramp above the level


def read_loop(times, vdda, resetn, turn, threshold):
    """(falling trip, rising trip) of a ramp down to the sample at time turn and back up.

    Both crossings must lie inside their own ramp; a run that starts low, ends
    before the rise is done, or never crosses raises TesterError.
    """
    if not times or times[-1] <= turn:
        raise tester.TesterError("the run ends before the rising ramp")
    middle = trimbench.first_sample(times, turn)
    fall, state = tester.read_trip(times[:middle + 1], vdda[:middle + 1], resetn[:middle + 1], threshold)
    if state != "crossed":
        raise tester.TesterError(f"no falling trip on the way down ({state})")
    rise, state = tester.read_trip(times[middle:], vdda[middle:], resetn[middle:], threshold, falling=False)
    if state != "crossed":
        raise tester.TesterError(f"no rising trip on the way up ({state})")
    return fall, rise


def main():
    try:
        bench = trimbench.Bench()
        for lvl, level in trimbench.LEVELS.items():
            start, bottom, top = level * (1 + ABOVE), level * (1 - BELOW), level * (1 + TOP)
            settle = trimbench.SETTLE
            turn = settle + (start - bottom) / trimbench.SLOW_RATE
            end = turn + (top - bottom) / trimbench.SLOW_RATE
            points = [(0, start), (settle, start), (turn, bottom), (end, top)]
            times, vdda, resetn = bench.simulate(f"LVL {lvl} TRIM {CODE} down and up at {bench.temp:g} C",
                                                 temp=bench.temp, lvl=lvl, code=CODE, vdda_points=points,
                                                 tstop=end, good=start, cold=bench.temp < trimbench.COLD_BELOW)
            begin = trimbench.first_sample(times, settle)
            fall, rise = read_loop(times[begin:], vdda[begin:], resetn[begin:], turn, bench.vcore / 2)
            print(f"fall_lvl{lvl}_v = {fall:.5f}")
            print(f"rise_lvl{lvl}_v = {rise:.5f}")
            print(f"hyst_lvl{lvl}_mv = {1000 * (rise - fall):.2f}")
    except (tester.TesterError, spice.SimulationError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
