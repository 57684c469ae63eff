# ------------------------------------------------------------------------------
# iqblocks.py  Idle VDDA current of each block
# ------------------------------------------------------------------------------
"""Command bench `iqblocks` of records/datasheet.toml: the conditions of the
quiescent row (LVL 1, TRIM 8, normal mode, VDDA from the corner's vdda after a
100 us ramp from zero, current averaged over 5 to 6 ms), with the current of
each block read in the same run.

A zero-volt source sits in series with every VDDA pin of the top level, and
with the VDRAIN pins of the reference and its wells, whose supply estro_bias
makes. Inside the divider and the bias cell, where no pin divides the string,
the plate hold follower or the COLD circuit from the rest, the channel currents
of the devices that join VDDA to their nets are summed.

Usage: python3 -m estro.iqblocks
"""
import re
import sys

from . import spice, tester, trimbench

TOP = trimbench.ROOT / "cells/estro_top.spice"
WINDOW = (5e-3, 6e-3)
STOP = 6e-3

# Supplies sensed at each instance pin of that name, except at their driver
SUPPLIES = {"VDDA": None, "VDRAIN": "estro_bias"}

# Device groups: instance of estro_top, and a test on the net that the channel joins to VDDA
COLD_NETS = {"cold_s", "cold_m", "cold_n", "run_n", "dly", "en_n", "en", "keep", "cold"}
GROUPS = {
    "string": ("xdiv",  lambda net: re.fullmatch(r"n\d+", net) is not None),
    "hold":   ("xdiv",  lambda net: net == "hold" or net.startswith("xhold_")),
    "cold":   ("xbias", lambda net: net in COLD_NETS),
}
FET = re.compile(r"sky130_fd_pr__[np]fet_\w+")


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for name, ports, body in re.findall(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", joined):
        lines = [line.split() for line in body.splitlines() if line.strip() and line.lstrip()[0] not in "*.+"]
        found[name.lower()] = ([port for port in ports.split() if "=" not in port], lines)
    return found


def element(words):
    """(name, nets, model) of an X line; the model is the last word without '='."""
    plain = [word for word in words if "=" not in word]
    return plain[0], plain[1:-1], plain[-1].lower()


def transistors(cells, cell, path=(), nets=None):
    """(path, model, drain, source) of every kit transistor in cell, subcircuits opened.

    Nets of an opened subcircuit that are not its ports are named instance_net,
    as the extraction names them.
    """
    ports, lines = cells[cell]
    nets = nets or {port: port for port in ports}
    for words in lines:
        if words[0][0].lower() != "x":
            continue
        name, pins, model = element(words)
        mapped = [nets.get(pin, "_".join([*path, pin]).lower() if path else pin) for pin in pins]
        if FET.fullmatch(model):
            yield (*path, name.lower()), model, mapped[0], mapped[2]
        elif model in cells:
            inner, _ = cells[model]
            yield from transistors(cells, model, (*path, name.lower()), dict(zip(inner, mapped)))


def channel_probes(cells, instances):
    """{group: [vector]}: the drain current of each device whose channel joins VDDA to one of a group's nets.

    ngspice gives a BSIM4 device's id in the direction in which it conducts,
    whichever end the netlist names the drain, and VDDA is the highest net, so
    each term is a current that flows in from VDDA.
    """
    probes = {group: [] for group in GROUPS}
    for group, (instance, wanted) in GROUPS.items():
        if instance not in instances:
            raise tester.TesterError(f"estro_top has no instance {instance}")
        for path, model, drain, source in transistors(cells, instances[instance]):
            ends = {drain.upper(): source, source.upper(): drain}
            if "VDDA" in ends and wanted(ends["VDDA"].lower()):
                probes[group].append("@m." + ".".join(["xtop", instance, *path]) + f".m{model}[id]")
        if not probes[group]:
            raise tester.TesterError(f"no device of {instance} joins VDDA to the {group} nets")
    return probes


# ------------------------------------------------------------------------------
# Sensed top level
# ------------------------------------------------------------------------------
def sensed_top(text, cells):
    """estro_top with a zero-volt source in series with each supply pin.

    Returns (subcircuit text, {instance: cell}, [(source, instance, supply)]).
    """
    lines, instances, sources = [], {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x":
            lines.append(line)
            continue
        name, pins, model = element(words)
        if model not in cells:
            raise tester.TesterError(f"estro_top's {name} is a {model}, which the netlist does not define")
        instances[name.lower()] = model
        ports, _ = cells[model]
        for index, (port, pin) in enumerate(zip(ports, pins)):
            supply = port.upper()
            if supply in SUPPLIES and SUPPLIES[supply] != model and pin.upper() == supply:
                pins[index] = f"{supply.lower()}_{name.lower()}"
                source = f"vsense_{name.lower()}_{supply.lower()}"
                sources.append((source, name.lower(), supply))
                lines.append(f"{source} {supply} {pins[index]} dc 0")
        lines.append(" ".join([name, *pins, model]))
    if not sources:
        raise tester.TesterError("estro_top has no supply pin to sense")
    return "\n".join(lines), instances, sources


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
def block_of(instance):
    """The block that a top-level instance's supply pins count to."""
    named = {"xdiv": "divider", "xbias": "bias", "xref": "reference", "xwells": "reference", "xcomp": "comparator"}
    if instance in named:
        return named[instance]
    if instance.startswith("xls"):
        return "shifters"
    raise tester.TesterError(f"no block is named for the supply pins of {instance}")


def blocks(pins, groups, total):
    """{block: uA} from the pin currents {(instance, supply): uA}, the device groups and the total.

    The divider's rest and the bias's own share are what their VDDA pins carry
    beyond the groups inside them and, for the bias, the VDRAIN that it passes
    on to the reference. What no pin carries is left as unaccounted.
    """
    by_block = {}
    for (instance, _), value in pins.items():
        block = block_of(instance)
        by_block[block] = by_block.get(block, 0.0) + value
    if missing := {"divider", "bias", "reference", "comparator", "shifters"} - set(by_block):
        raise tester.TesterError(f"no pin current of the {sorted(missing)[0]}")
    passed_on = sum(value for (_, supply), value in pins.items() if supply == "VDRAIN")
    found = {
        "string":        groups["string"],
        "hold":          groups["hold"],
        "divider_other": by_block["divider"] - groups["string"] - groups["hold"],
        "reference":     by_block["reference"],
        "bias":          by_block["bias"] - passed_on - groups["cold"],
        "cold":          groups["cold"],
        "comparator":    by_block["comparator"],
        "shifters":      by_block["shifters"],
    }
    found["unaccounted"] = total - sum(found.values())
    return found


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def deck(bench, top, sources, probes):
    fixture = "\n".join(line for line in bench.fixture.splitlines() if "cells/estro_top.spice" not in line)
    measures = [("ivdda", "i(vvdda)")]
    measures += [(source, f"i(v.xtop.{source})") for source, _, _ in sources]
    measures += [(f"{group}_{index}", vector) for group, vectors in probes.items()
                 for index, vector in enumerate(vectors)]
    window = f"from={WINDOW[0]:g} to={WINDOW[1]:g}"
    body = [
        bench.cosim,
        top,
        fixture,
        ".param lvl0=1 lvl1=0 lvl2=0 trim0=0 trim1=0 trim2=0 trim3=1",
        "vvdda vdda_src 0 pwl(0 0 100u {vdda})",
        "vtest test_src 0 dc 0",
        "vpd   pd_src   0 dc 0",
        "vclk  clk_src  0 dc 0",
        *(f".save {vector}" for _, vector in measures),
        ".save v(dec_l) v(xtop.cold)",
        f".tran 1u {STOP:g} 0 20u",
        *(f".meas tran {name} avg {vector} {window}" for name, vector in measures),
        f".meas tran dec_l_v find v(dec_l) at={STOP:g}",
        f".meas tran cold_v find v(xtop.cold) at={STOP:g}",
    ]
    return bench.block_deck(f"VDDA current by block at {bench.temp:g} C", bench.temp, "\n".join(body))


def measured(log, names):
    """{name: value} of the .meas lines in an ngspice log; a missing or failed one raises."""
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
        try:
            found[name] = float(match.group(1))
        except (AttributeError, ValueError):
            raise tester.TesterError(f"measure {name} was not printed or failed") from None
    return found


def main():
    try:
        bench = trimbench.Bench()
        cells = subcircuits(bench.netlist.read_text())
        top, instances, sources = sensed_top(TOP.read_text(), cells)
        probes = channel_probes(cells, instances)

        _, log = bench.run_deck(deck(bench, top, sources, probes))

        terms = [f"{group}_{index}" for group, vectors in probes.items() for index in range(len(vectors))]
        found = measured(log, ["ivdda", *(source for source, _, _ in sources), "dec_l_v", "cold_v", *terms])
        if reversed_terms := [name for name in terms if found[name] < -1e-12]:
            raise tester.TesterError(f"{reversed_terms[0]} flows back into VDDA")
        total = -1e6 * found["ivdda"]
        pins = {(instance, supply): 1e6 * found[source] for source, instance, supply in sources}
        groups = {group: 1e6 * sum(found[f"{group}_{index}"] for index in range(len(vectors)))
                  for group, vectors in probes.items()}

        print(f"ivdda_ua = {total:.5f}")
        for (instance, supply), value in pins.items():
            print(f"pin_{instance}_{supply.lower()}_ua = {value:.5f}")
        for group, vectors in probes.items():
            print(f"{group}_devices = {len(vectors)}")
        for block, value in blocks(pins, groups, total).items():
            print(f"{block}_ua = {value:.5f}")
        print(f"dec_l_v = {found['dec_l_v']:.4f}")
        print(f"cold_v = {found['cold_v']:.4f}")
    except (tester.TesterError, spice.SimulationError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
