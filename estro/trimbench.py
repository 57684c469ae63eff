# ------------------------------------------------------------------------------
# trimbench.py  Trim search and trip runs on the transistors
# ------------------------------------------------------------------------------
"""Command benches `trim`, `detect` and `dip` of signoff/estro.toml.

Each simulation is a deck of its own in $SIGNOFF_DIR that includes
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, the top level and the release RTL in
d_cosim. Usage: python3 -m estro.trimbench trim|detect|dip
"""
import os
import sys
from pathlib import Path

from . import nodesets, spice, tester

ROOT = Path(__file__).resolve().parent.parent
LEVELS = {0: 2.88, 1: 2.64, 2: 2.40, 3: 2.16, 4: 1.92}
TRIM_LEVEL = 1
TRIM_TEMP = 27.0
SLOW_RATE = 1.0            # V/s, every level trip
SEARCH_RATE = 30.0         # V/s, the 27 C search; the trim bench prints its lag against SLOW_RATE
START_MARGIN = 0.03        # settled DC state this far above the expected trip
SEARCH_SPAN = 0.03         # search ramps end this far below the target
CHECK_SPAN = 0.08          # level ramps end this far below the level
SETTLE = 1e-3              # s at the start level before the ramp
TMAX = 100e-6
SEARCH_SETTLE = 0.1e-3     # s, ten search steps
SEARCH_TMAX = 10e-6
DIP_RATE = 23e3            # V/s, 23 mV/us
HALT_STEPS = 2             # steps of tmax past the start level before a run may halt
COLD_BELOW = 0.0           # C, COLD is set at -40 C and clear at 27 C at every corner


class Bench:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vcore = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise tester.TesterError(f"{missing} is not set; run this through signoff") from None
        self.header_text = self.header.read_text()
        self.netlist.read_text()
        vvp = ROOT / "build/rtl/estro_release.vvp"
        if not vvp.exists():
            raise tester.TesterError(f"{vvp} is missing: run make rtl")
        self.vvp = vvp
        self.count = 0
        wrapper = (ROOT / "benches/estro_release_ng.spice").read_text()
        self.cosim = wrapper.replace("$ROOT/build/rtl/estro_release.vvp", "./estro_release.vvp")
        fixture = (ROOT / "benches/estro_fixture.spice").read_text()
        self.fixture = "\n".join(line for line in fixture.replace("$ROOT", str(ROOT)).splitlines()
                                 if "estro_release_ng.spice" not in line)

    # --------------------------------------------------------------------------
    # Decks
    # --------------------------------------------------------------------------
    def deck(self, title, temp, lvl, code, vdda_points, tstop, test=1, tmax=TMAX, pd=0, good=None, halt=None,
             cold=False):
        bits = {f"lvl{bit}": (lvl >> bit) & 1 for bit in range(3)}
        bits |= {f"trim{bit}": (code >> bit) & 1 for bit in range(4)}
        pwl = " ".join(f"{time:.9g} {volts:.6g}" for time, volts in vdda_points)
        lines = [
            f"* {title}",
            self.header_text.rstrip(),
            f".temp {temp:g}",
            f'.include "{self.netlist}"',
            self.cosim,
            self.fixture,
            ".param " + " ".join(f"{name}={value}" for name, value in bits.items()),
            f"vvdda vdda_src 0 pwl({pwl})",
            f"vtest test_src 0 dc {self.vcore * test:g}",
            f"vpd   pd_src   0 dc {self.vcore * pd:g}",
            "vclk  clk_src  0 dc 0",
            # Inside the hysteresis band the operating point has two
            # solutions. The one reached from above is the settled state.
            "\n".join(nodesets.lines(good, lvl, cold=cold)) if good else "",
            ".save v(vdda) v(resetn)",
            f".tran {tmax / 10:.3g} {tstop:.9g} 0 {tmax:.3g}",
            ".control",
            # Nothing after the first fall of RESETN is read, so a slow ramp
            # ends there. A halt also changes how ngspice retries a failed
            # operating point, and the fast falls at -40 C read that start.
            f"stop when time gt {halt:.9g} when v(resetn) lt {self.vcore / 2:g}" if halt is not None else "",
            "run",
            "set numdgt=15",
            "wrdata wave.txt v(vdda) v(resetn)",
            "rusage time totiter traniter tranpoints accept rejected",
            "quit",
            ".endc",
            ".end",
            "",
        ]
        return "\n".join(lines)

    def block_deck(self, title, temp, body):
        """A deck of blocks alone: the corner's header and netlist, then body."""
        return "\n".join([f"* {title}", self.header_text.rstrip(), f".temp {temp:g}",
                           f'.include "{self.netlist}"', body.rstrip(), ".end", ""])

    def next_folder(self):
        self.count += 1
        folder = self.folder / f"run{self.count:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        return folder

    def run_deck(self, text):
        """(folder, log) of a whole-circuit deck run in a new folder beside the release RTL."""
        folder = self.next_folder()
        link = folder / "estro_release.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(self.vvp)
        return folder, spice.run(text, folder, "deck")

    def simulate(self, title, **settings):
        folder, _ = self.run_deck(self.deck(title, **settings))
        rows = spice.read_columns(folder / "wave.txt")
        return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]

    def read_fall(self, times, vdda, resetn, start, stop):
        """Falling trip from time start on. A run that did not cross must have reached stop."""
        begin = first_sample(times, start)
        if resetn[begin] < self.vcore / 2:
            return vdda[begin], "before"
        trip, state = tester.read_trip(times[begin:], vdda[begin:], resetn[begin:], self.vcore / 2)
        if state != "crossed":
            tester.check_complete(vdda, stop)
        return trip, state

    # --------------------------------------------------------------------------
    # Slow ramps
    # --------------------------------------------------------------------------
    def falling_trip(self, temp, lvl, code, start, stop, rate=SLOW_RATE, tmax=TMAX, settle=SETTLE):
        """Falling trip on a ramp of rate V/s from the settled state at start."""
        ramp = (start - stop) / rate
        points = [(0, start), (settle, start), (settle + ramp, stop)]
        times, vdda, resetn = self.simulate(f"LVL {lvl} TRIM {code} at {temp:g} C from {start:.4f} V",
                                            temp=temp, lvl=lvl, code=code, vdda_points=points,
                                            tstop=settle + ramp, good=start, tmax=tmax,
                                            halt=settle + HALT_STEPS * tmax, cold=temp < COLD_BELOW)
        return self.read_fall(times, vdda, resetn, settle, stop)

    def level_trip(self, temp, lvl, code, level):
        """Falling trip near a level. RESETN low at the first ramp's start means either a trip
        above the start or a start inside the hysteresis band, below the rising trip; the
        second ramp starts higher and still runs down to the first one's end."""
        trip, state = self.falling_trip(temp, lvl, code, level * (1 + START_MARGIN), level * (1 - CHECK_SPAN))
        if state == "before":
            trip, state = self.falling_trip(temp, lvl, code, level * (1 + START_MARGIN + CHECK_SPAN),
                                            level * (1 - CHECK_SPAN))
        if state != "crossed":
            raise tester.TesterError(f"level {level} V at {temp:g} C: no falling trip between the ramps' ends ({state})")
        return trip

    def trim(self):
        """Binary search of TRIM at 27 C, test mode, on the 2.64 V level."""
        code, trips = search(self)
        for measured, trip in trips.items():
            print(f"search_trip_code{measured}_v = {trip:.5f}")
        print(f"trim_code = {code}")
        self.search_trips = trips
        return code


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def search(rig):
    """The production search at 27 C on the 2.64 V level, on either rig."""
    return tester.trim_search(rig, LEVELS[TRIM_LEVEL], TRIM_LEVEL, TRIM_TEMP, SEARCH_RATE, SEARCH_TMAX,
                              SEARCH_SETTLE, START_MARGIN, SEARCH_SPAN)


def trim_bench():
    bench = Bench()
    code = bench.trim()
    for lvl, level in LEVELS.items():
        trip = bench.level_trip(bench.temp, lvl, code, level)
        print(f"trip_lvl{lvl}_v = {trip:.5f}")
        print(f"trip_err_pct = {tester.trip_error_pct(trip, level):.4f}")

        # At 27 C the chosen code was also read on the fast search ramp
        if lvl == TRIM_LEVEL and bench.temp == TRIM_TEMP:
            lag = 100.0 * (bench.search_trips[code] - trip) / level
            print(f"search_lag_pct = {lag:.4f}")


def detect_bench():
    bench = Bench()
    code = bench.trim()
    level = LEVELS[TRIM_LEVEL]
    trip = bench.level_trip(bench.temp, TRIM_LEVEL, code, level)
    print(f"static_trip_v = {trip:.5f}")
    fall = spice_seconds(os.environ.get("SIGNOFF_TFALL", "100u"))
    start, stop, delay = 3.3, 1.0, 200e-6
    points = [(0, start), (delay, start), (delay + fall, stop)]
    tstop = delay + fall + max(0.2 * fall, 20e-6)
    times, vdda, resetn = bench.simulate(f"fall 3.3 to 1.0 V in {fall:g} s at {bench.temp:g} C",
                                         temp=bench.temp, lvl=TRIM_LEVEL, code=code,
                                         vdda_points=points + [(tstop, stop)], tstop=tstop,
                                         tmax=min(TMAX, fall / 200))

    # RESETN may fall after VDDA has settled at 1.0 V; that reads as 1.0 V
    reset, state = bench.read_fall(times, vdda, resetn, delay, stop)
    if state == "before":
        raise tester.TesterError("RESETN was already low before the fall began")

    # A RESETN that never fell is given the lowest VDDA of the run, which fails the row
    if state == "after":
        reset = min(vdda[first_sample(times, delay):])
        print(f"note: RESETN did not fall within {tstop - delay - fall:g} s of VDDA reaching {stop} V",
              file=sys.stderr)
    print(f"reset_vdda_v = {reset:.5f}")
    print(f"detect_margin_mv = {1000 * (reset - (level - 0.15)):.2f}")


def dip_bench():
    """Falls from 3.6 V at 23 mV/us at every level after the 27 C trim."""
    bench = Bench()
    code = bench.trim()
    start, rate, settle = 3.6, DIP_RATE, 20e-6
    for lvl, level in LEVELS.items():
        stop = level * (1 - CHECK_SPAN)
        tstop = settle + (start - stop) / rate
        points = [(0, start), (settle, start), (tstop, stop)]
        times, vdda, resetn = bench.simulate(f"LVL {lvl} fall from 3.6 V at {rate * 1e-3:g} mV/us",
                                             temp=bench.temp, lvl=lvl, code=code, vdda_points=points,
                                             tstop=tstop, tmax=0.2e-6, good=start)
        trip, state = bench.read_fall(times, vdda, resetn, settle, stop)
        if state == "before":
            raise tester.TesterError(f"LVL {lvl}: RESETN was already low at 3.6 V")
        print(f"dip_trip_lvl{lvl}_v = {trip:.5f}")
        print(f"trip_ratio = {trip / level:.5f}")


def first_sample(times, moment):
    """Index of the first sample at or after moment."""
    return next(index for index, time in enumerate(times) if time >= moment)


def spice_seconds(text):
    scales = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    text = text.strip().lower().rstrip("s")
    if text and text[-1] in scales:
        return float(text[:-1]) * scales[text[-1]]
    return float(text)


def main():
    benches = {"trim": trim_bench, "detect": detect_bench, "dip": dip_bench}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: python3 -m estro.trimbench {'|'.join(benches)}")
    try:
        benches[sys.argv[1]]()
    except (tester.TesterError, spice.SimulationError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
