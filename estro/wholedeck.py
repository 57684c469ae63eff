# ------------------------------------------------------------------------------
# wholedeck.py  Whole-circuit decks with stepped LVL pins
# ------------------------------------------------------------------------------
"""Decks of the whole circuit and release RTL for the record benches, on a
trimbench.Bench: VDDA as a PWL source, LVL pins stepped with real edges.
"""
import math

from . import nodesets, spice, tester, trimbench

CODE = 8
EDGE = 5e-9          # s, LVL pin edges, as the fixture decks' PD edges
SIGNALS = ("vdda", "resetn", "dec_l", "xtop.tap", "xtop.vref")


class Waves:
    """Columns of one run by the last part of each name in SIGNALS."""

    def __init__(self, rows):
        if not rows or any(len(row) != 2 * len(SIGNALS) for row in rows):
            raise tester.TesterError(f"the wave rows do not each hold {len(SIGNALS)} signals")
        self.times = [row[0] for row in rows]
        for index, name in enumerate(SIGNALS):
            setattr(self, name.split(".")[-1], [row[2 * index + 1] for row in rows])


def lvl_sources(steps):
    """PWL sources of the three LVL bits for [(time, lvl)], the first at time 0."""
    lines = []
    for bit in range(3):
        points = [(0.0, (steps[0][1] >> bit) & 1)]
        for time, lvl in steps[1:]:
            points += [(time, points[-1][1]), (time + EDGE, (lvl >> bit) & 1)]
        pwl = " ".join(f"{time:.12g} {{vdd*{value}}}" for time, value in points)
        lines.append(f"vlvl{bit} lvl{bit}_src 0 pwl({pwl})")
    return lines


def deck(bench, title, vdda_points, steps, analysis, control, seeds=None, test=True):
    """The whole circuit, TRIM 8, settled at the first VDDA point and LVL step.

    seeds, every node's volts from operating_point, replace the divider and
    comparator nodesets; an empty dict leaves the operating point unseeded, as
    a start from VDDA = 0 needs.
    """
    fixture = "\n".join(line for line in bench.fixture.splitlines() if not line.startswith("vlvl"))
    trim = " ".join(f"trim{bit}={(CODE >> bit) & 1}" for bit in range(4))
    pwl = " ".join(f"{time:.12g} {volts:.6g}" for time, volts in vdda_points)
    if seeds is not None:
        guesses = [f".nodeset v({node})={volts:.15g}" for node, volts in seeds.items()]
    else:
        guesses = nodesets.lines(vdda_points[0][1], steps[0][1], cold=bench.temp < trimbench.COLD_BELOW)
    lines = [
        f"* {title}",
        bench.header_text.rstrip(),
        f".temp {bench.temp:g}",
        f'.include "{bench.netlist}"',
        bench.cosim,
        fixture,
        f".param {trim}",
        *lvl_sources(steps),
        f"vvdda vdda_src 0 pwl({pwl})",
        f"vtest test_src 0 dc {bench.vcore if test else 0:g}",
        "vpd   pd_src   0 dc 0",
        "vclk  clk_src  0 dc 0",
        *guesses,
        *analysis,
        ".control",
        *control,
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def transient(bench, title, vdda_points, steps, tstop, tmax, halt="", seeds=None, test=True):
    """Waves of SIGNALS; halt is a stop command that may end the run early."""
    probes = " ".join(f"v({name})" for name in SIGNALS)
    analysis = [f".save {probes}", f".tran {tmax / 10:.3g} {tstop:.12g} 0 {tmax:.3g}"]
    control = [halt, "run", "set numdgt=15", f"wrdata wave.txt {probes}",
               "rusage time totiter traniter tranpoints accept rejected"]
    folder, _ = bench.run_deck(deck(bench, title, vdda_points, steps, analysis, control, seeds, test))
    return read_waves(folder / "wave.txt")


def read_waves(path):
    try:
        return Waves(spice.read_columns(path))
    except (OSError, ValueError) as error:
        raise tester.TesterError(f"{path}: {error}") from None


def operating_point(bench, title, vdda, lvl):
    """{node: volts} of every node at VDDA and LVL held, as seeds for runs that start there.

    The operating point of the whole circuit takes gmin stepping, most of a
    short run's time; seeded with its own solution it converges at once.
    """
    control = ["op", "set numdgt=15", "print all > op.txt"]
    folder, _ = bench.run_deck(deck(bench, title, [(0, vdda)], [(0, lvl)], [], control))
    try:
        return read_nodes((folder / "op.txt").read_text())
    except OSError as error:
        raise tester.TesterError(f"{folder / 'op.txt'}: {error}") from None


def read_nodes(text):
    """{node: volts} of the node lines of a print all; branch currents and device nodes are left out."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[1] != "=":
            raise tester.TesterError(f"an operating point line reads {line!r}")
        name = words[0]
        try:
            volts = float(words[2])
        except ValueError:
            raise tester.TesterError(f"an operating point line reads {line!r}") from None
        if not math.isfinite(volts):
            raise tester.TesterError(f"an operating point line reads {line!r}")
        if "#" not in name and not name.startswith("i("):
            found[name] = volts
    if missing := [name for name in ("vdda", "xtop.tap", "xtop.vref", "xtop.dec_h") if name not in found]:
        raise tester.TesterError(f"the operating point holds no {missing[0]}")
    return found


def crossing(times, values, threshold, rising, after):
    """Time of the first crossing of threshold from the last sample before after on, or None."""
    if not times or times[-1] < after:
        return None
    begin = trimbench.first_sample(times, after)
    for index in range(max(begin, 1), len(times)):
        before, now = values[index - 1], values[index]
        if (before <= threshold < now) if rising else (before >= threshold > now):
            return times[index - 1] + (threshold - before) / (now - before) * (times[index] - times[index - 1])
    return None
