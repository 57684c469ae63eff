#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# estro_core.py  Drawn leaf cells of the ESTRO core
# ------------------------------------------------------------------------------
import argparse
import math
import pathlib
import re

import gdstk

# ------------------------------------------------------------------------------
# Layers (sky130A GDS numbers)
# ------------------------------------------------------------------------------
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA   = (68, 44)
MET2  = (69, 20)
LABEL = (68, 5)
HVI   = (75, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
HVNTM = (125, 20)
LVTN  = (125, 44)

# ------------------------------------------------------------------------------
# Rules used by the drawing (um), with some margin over the kit's minimum
# ------------------------------------------------------------------------------
GRID         = 0.005
CONT         = 0.17   # licon and mcon
CONT_PITCH   = 0.34
SD           = 0.36   # source or drain region between gates
ENDCAP       = 0.15
GATE_CONTACT = 0.30   # diffusion edge to poly contact
GATE_REACH   = GATE_CONTACT + CONT + 0.08
NPC_GROW     = 0.10
LI_END       = 0.09
M1_WIDTH     = 0.26
M1_SPACE     = 0.14
MCON_PITCH   = 0.36
VIA_SIZE     = 0.15
TRACK_WIDTH  = 0.32
TRACK_PITCH  = 0.48
TRUNK_PITCH  = 0.42
STRIP_GAP    = 0.80
TAP_WIDTH    = 0.41
RING_MARGIN  = 0.60   # ring tap to anything inside it
RING_GAP     = 0.80
NWELL_TAP    = 0.33   # nwell overlap of an MV n-tap
OUTER_RING   = 0.90   # n-tap ring to the p-tap ring around the well
IMPLANT      = 0.125
HVNTM_GROW   = 0.185
LVTN_GROW    = 0.18


CUTS = {LICON, MCON, VIA, (69, 44), (70, 44)}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
class Sheet:
    """One cell under construction, kept as rectangles by layer until it is written."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.shapes = {}
        self.wells = []

    def rect(self, layer, x0, y0, x1, y1):
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.shapes.setdefault(layer, []).append(box)
        return box

    def label(self, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[0], texttype=LABEL[1]))

    def bbox(self):
        boxes = [box for items in self.shapes.values() for box in items]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    def finish(self):
        for (layer, datatype), boxes in sorted(self.shapes.items()):
            polygons = [gdstk.rectangle((b[0], b[1]), (b[2], b[3]), layer=layer, datatype=datatype)
                        for b in dict.fromkeys(boxes)]
            # cuts stay single squares, every other layer is merged
            if (layer, datatype) not in CUTS:
                polygons = gdstk.boolean(polygons, [], "or", layer=layer, datatype=datatype)
            self.cell.add(*polygons)
        return self.cell


def contact_row(sheet, layer, x, y0, y1, size=CONT, pitch=CONT_PITCH):
    """Contacts of one size centred on x, spread evenly from y0 to y1; returns their y span."""
    count = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    start = snap((y0 + y1) / 2 - ((count - 1) * pitch + size) / 2)
    for index in range(count):
        bottom = start + index * pitch
        sheet.rect(layer, x - size / 2, bottom, x + size / 2, bottom + size)
    return start, start + (count - 1) * pitch + size


def via_stack(sheet, x, y, mcon=False):
    """via1 at (x, y) with its metal1 and metal2 landing; mcon below it on request."""
    half = VIA_SIZE / 2
    sheet.rect(VIA, x - half, y - half, x + half, y + half)
    sheet.rect(MET1, x - M1_WIDTH / 2, y - half - 0.085, x + M1_WIDTH / 2, y + half + 0.085)
    sheet.rect(MET2, x - half - 0.085, y - TRACK_WIDTH / 2, x + half + 0.085, y + TRACK_WIDTH / 2)
    if mcon:
        sheet.rect(MCON, x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)


class Strip:
    """A row of gate fingers on one diffusion, drains and sources shared between neighbours.

    diffs lists the nets of the nf + 1 diffusion regions from left to right, gates the finger
    nets and sides where each gate is contacted ("top" or "bot").
    """

    def __init__(self, kind, w, l, diffs, gates, sides=None, native=False):
        assert len(diffs) == len(gates) + 1
        self.kind, self.w, self.l, self.diffs, self.gates = kind, w, l, diffs, gates
        self.sides = sides or ["top"] * len(gates)
        self.native = native
        self.length = len(gates) * l + len(diffs) * SD
        self.below = GATE_REACH if "bot" in self.sides else ENDCAP
        self.above = GATE_REACH if "top" in self.sides else ENDCAP

    def draw(self, sheet, x, y):
        """Draws at diffusion corner (x, y); returns [(net, stub x, stub bottom y)]."""
        w, l = self.w, self.l
        stubs = []
        sheet.rect(DIFF, x, y, x + self.length, y + w)
        self.box = (x, y, x + self.length, y + w)

        # sources and drains
        for index, net in enumerate(self.diffs):
            centre = x + index * (l + SD) + SD / 2
            low, high = contact_row(sheet, LICON, centre, y + 0.06, y + w - 0.06)
            sheet.rect(LI, centre - CONT / 2, low - LI_END, centre + CONT / 2, high + LI_END)
            bottom, _ = contact_row(sheet, MCON, centre, low - LI_END, high + LI_END, pitch=MCON_PITCH)
            stubs.append((net, centre, bottom - 0.06))

        # gates, contacted in groups of one net on one side
        groups = {}
        for index, (net, side) in enumerate(zip(self.gates, self.sides)):
            left = x + SD + index * (l + SD)
            centre = left + l / 2
            if side == "top":
                contact = y + w + GATE_CONTACT
                sheet.rect(POLY, left, y - ENDCAP, left + l, y + w + GATE_REACH)
            else:
                contact = y - GATE_CONTACT - CONT
                sheet.rect(POLY, left, y - GATE_REACH, left + l, y + w + ENDCAP)
            sheet.rect(LICON, centre - CONT / 2, contact, centre + CONT / 2, contact + CONT)
            sheet.rect(NPC, centre - CONT / 2 - NPC_GROW, contact - NPC_GROW, centre + CONT / 2 + NPC_GROW,
                       contact + CONT + NPC_GROW)
            groups.setdefault((net, side), []).append((index, centre, contact))
        for (net, side), fingers in groups.items():
            first, last = fingers[0][0], fingers[-1][0]
            others = [i for i, s in enumerate(self.sides) if s == side and first < i < last and self.gates[i] != net]
            assert not others, f"gate nets {net} and {self.gates[others[0]]} interleave on one side"
            contact = fingers[0][2]
            sheet.rect(LI, fingers[0][1] - CONT / 2 - 0.08, contact - 0.08, fingers[-1][1] + CONT / 2 + 0.08,
                       contact + CONT + 0.08)
            centre = fingers[0][1]
            sheet.rect(MCON, centre - CONT / 2, contact, centre + CONT / 2, contact + CONT)
            stubs.append((net, centre, contact - 0.06))
        return stubs


class Row:
    """Strips side by side on one baseline, with their routing channel above.

    order puts the named tracks first, bottom up; a net listed that no device uses
    gets a bare track (a shield, when it is a supply).
    """

    def __init__(self, *strips, order=()):
        self.strips, self.order = strips, list(order)
        self.width = sum(s.length for s in strips) + STRIP_GAP * (len(strips) - 1)
        self.below = max(s.below for s in strips)
        self.above = max(s.w + s.above for s in strips)


# A net here runs its channel track first, between two tracks of its quiet
# supply over its whole length. TAP holds about 100 fF while the plates are
# off, and beside the plate-switch enables it took 3.7 fF from one of them.
SHIELDS = {"TAP": "VSS"}

# In the divider the hold bus lay between cold_n and en_b_n (6.5 fF), and as
# COLD set their edges pulled it 14 to 20 mV down just before a Cff plate left
# it for TAP. IBN took 1.1 fF from en_b_n, a 60 mV kick on the shared bias.
CELL_SHIELDS = {"estro_div": {"hold": "VSS", "IBN": "VSS"}}


def draw_rows(sheet, rows, x, y, width, trunks):
    """Places rows upward from y, centred in width; returns the top of the last channel."""
    shields = SHIELDS | CELL_SHIELDS.get(sheet.cell.name, {})
    for row in rows:
        base = y + row.below
        left = x + (width - row.width) / 2
        stubs = []
        for strip in row.strips:
            stubs += strip.draw(sheet, left, base)
            left += strip.length + STRIP_GAP
        nets = list(dict.fromkeys(row.order + [net for net, _, _ in stubs]))
        shielded = [net for net in nets if net in shields and shields[net] in trunks]
        tracks = []
        for net in shielded:
            reach = [sx for n, sx, _ in stubs if n == net]
            tracks += [(shields[net], reach), (net, []), (shields[net], reach)]
        taken = set(shielded) | {shields[net] for net in shielded}
        tracks += [(net, []) for net in nets if net not in taken]
        track = base + row.above + 0.25 + TRACK_WIDTH / 2
        joined = set()
        for net, reach in tracks:
            xs = list(reach)
            if net not in joined:
                joined.add(net)
                for n, sx, sy in stubs:
                    if n == net:
                        sheet.rect(MET1, sx - M1_WIDTH / 2, sy, sx + M1_WIDTH / 2, track + VIA_SIZE / 2 + 0.085)
                        via_stack(sheet, sx, track)
                        xs.append(sx)
            if net in trunks:
                trunks[net].append(track)
                xs.append(trunks[net][0])
            if not xs:
                raise ValueError(f"{sheet.cell.name}: the {net} track has nothing to join")
            sheet.rect(MET2, min(xs) - 0.2, track - TRACK_WIDTH / 2, max(xs) + 0.2, track + TRACK_WIDTH / 2)
            track += TRACK_PITCH
        y = track - TRACK_PITCH + TRACK_WIDTH / 2 + 0.35
    return y


def ring(sheet, x0, y0, x1, y1, kind):
    """A tap frame with outer corners (x0, y0) and (x1, y1), contacted all round on li."""
    t = TAP_WIDTH
    implant = PSDM if kind == "p" else NSDM
    for a, b, c, d in ((x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1)):
        sheet.rect(TAP, a, b, c, d)
        sheet.rect(implant, a - IMPLANT, b - IMPLANT, c + IMPLANT, d + IMPLANT)
        sheet.rect(LI, a + 0.09, b + 0.09, c - 0.09, d - 0.09)
    mid = t / 2
    for xa, xb, yc in ((x0 + 0.45, x1 - 0.45, y0 + mid), (x0 + 0.45, x1 - 0.45, y1 - mid)):
        count = int((xb - xa - CONT) / 0.51) + 1
        for index in range(count):
            cx = (xa + xb) / 2 + (index - (count - 1) / 2) * 0.51
            sheet.rect(LICON, cx - CONT / 2, yc - CONT / 2, cx + CONT / 2, yc + CONT / 2)
    for xc in (x0 + mid, x1 - mid):
        contact_row(sheet, LICON, xc, y0 + 0.45, y1 - 0.45, pitch=0.51)


def tie(sheet, ring_x, ring_y, net, trunks):
    """Joins a ring corner to its supply trunk on metal2."""
    via_stack(sheet, ring_x, ring_y, mcon=True)
    x0, x1 = sorted((trunks[net][0], ring_x))
    sheet.rect(MET2, x0 - 0.2, ring_y - TRACK_WIDTH / 2, x1 + 0.2, ring_y + TRACK_WIDTH / 2)
    trunks[net].append(ring_y)


def blanket(sheet, layer, x0, y0, x1, y1, stripe, clear):
    """An implant over a ring's inside, left open around a tap stripe at x = stripe."""
    if stripe is None:
        sheet.rect(layer, x0, y0, x1, y1)
    else:
        sheet.rect(layer, x0, y0, stripe - clear, y1)
        sheet.rect(layer, stripe + clear, y0, x1, y1)


def group(sheet, rows, x, y, width, trunks, kind, supply, native=False, thin=False, stripe=None):
    """Rows inside one guard ring (and, for PMOS, its n-well and an outer p-tap ring).

    stripe, an offset from the rows' left end, adds a tap stripe across the ring there."""
    assert all(strip.kind in (kind, None) for row in rows for strip in row.strips)
    t = TAP_WIDTH
    outer = kind == "p"
    ring_x, ring_y = x + (t + OUTER_RING if outer else 0), y + (t + OUTER_RING if outer else 0)
    inner_x, inner_y = ring_x + t + RING_MARGIN, ring_y + t + RING_MARGIN
    inner_w = width - 2 * (inner_x - x)
    top = draw_rows(sheet, rows, inner_x, inner_y, inner_w, trunks)
    ring_top = top + RING_MARGIN - 0.35 + t
    ring_right = x + width - (ring_x - x)
    ring(sheet, ring_x, ring_y, ring_right, ring_top, "n" if kind == "p" else "p")
    tie(sheet, ring_x + t / 2, ring_y + t / 2, supply, trunks)
    if stripe is not None:
        stripe = inner_x + (inner_w - rows[0].width) / 2 + stripe
        sheet.rect(TAP, stripe - t / 2, ring_y, stripe + t / 2, ring_top)
        sheet.rect(LI, stripe - t / 2 + 0.09, ring_y + 0.09, stripe + t / 2 - 0.09, ring_top - 0.09)
        contact_row(sheet, LICON, stripe, ring_y + t + 0.3, ring_top - t - 0.3, pitch=0.51)
        sheet.rect(PSDM if kind == "n" else NSDM, stripe - t / 2 - IMPLANT, ring_y + t,
                   stripe + t / 2 + IMPLANT, ring_top - t)
    clear = t / 2 + IMPLANT

    # implants and markers inside the ring
    ix0, iy0, ix1, iy1 = ring_x + t, ring_y + t, ring_right - t, ring_top - t
    if kind == "p":
        blanket(sheet, PSDM, ix0 + IMPLANT, iy0 + IMPLANT, ix1 - IMPLANT, iy1 - IMPLANT, stripe, clear)
        sheet.rect(NWELL, ring_x - NWELL_TAP, ring_y - NWELL_TAP, ring_right + NWELL_TAP, ring_top + NWELL_TAP)
        ring(sheet, x, y, x + width, ring_top + OUTER_RING + t, "p")
        tie(sheet, x + t / 2, y + t / 2, "VSS", trunks)
        return ring_top + OUTER_RING + t
    blanket(sheet, NSDM, ix0 + IMPLANT, iy0 + IMPLANT, ix1 - IMPLANT, iy1 - IMPLANT, stripe, clear)
    if not thin:
        blanket(sheet, HVNTM, ix0 + HVNTM_GROW, iy0 + HVNTM_GROW, ix1 - HVNTM_GROW, iy1 - HVNTM_GROW, stripe,
                t / 2 + HVNTM_GROW)
    if native:
        boxes = [s.box for row in rows for s in row.strips if s.native]
        reach = GATE_REACH + LVTN_GROW
        sheet.rect(LVTN, min(b[0] for b in boxes) - LVTN_GROW, min(b[1] for b in boxes) - reach,
                   max(b[2] for b in boxes) + LVTN_GROW, max(b[3] for b in boxes) + reach)
    return ring_top


def trunks_for(nets, x_right):
    """Metal1 trunks at the left edge, one per net, the first nearest the devices."""
    return {net: [x_right - index * TRUNK_PITCH] for index, net in enumerate(nets)}


def draw_trunks(sheet, trunks, ports):
    for net, (x, *ys) in trunks.items():
        low, high = min(ys) - 0.3, max(ys) + 0.3
        sheet.rect(MET1, x - M1_WIDTH / 2, low, x + M1_WIDTH / 2, high)
        for y in ys:
            via_stack(sheet, x, y)
        if net in ports:
            sheet.label(net, x, min(ys))


def markers(sheet):
    """Thick oxide over the whole cell: every device here is a 5 V one."""
    x0, y0, x1, y1 = sheet.bbox()
    sheet.rect(HVI, x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)


# ------------------------------------------------------------------------------
# estro_comp
# ------------------------------------------------------------------------------
# Load fingers of 0.6/4 in four strips, drains shared in pairs. A and B are the
# diode loads (ld1, ld2), a and b the cross-coupled ones (cc1, cc2). Both pairs
# have equal first and second moments over the array.
LOAD_PATTERN = ("aaaAbb",
                "bbAABB",
                "BBaABB",
                "bBAAAa")
LOAD_GATE = {"A": "n1", "a": "n2", "B": "n2", "b": "n1"}
LOAD_DRAIN = {"A": "n1", "a": "n1", "B": "n2", "b": "n2"}

COMP_PORTS = ["VDDA", "VSS", "INP", "INN", "IBN", "PD_H", "BIAS_OK", "DEC_H"]
COMP_TRUNKS = COMP_PORTS + ["tail", "d1", "d2", "n1", "n2", "dec", "dec_n", "y", "m8", "z"]


def load_strip(pattern):
    drains = []
    for pair in range(0, len(pattern), 2):
        sides = {LOAD_DRAIN[c] for c in pattern[pair:pair + 2]}
        assert len(sides) == 1, pattern
        drains += ["VDDA", sides.pop()]
    gates = [LOAD_GATE[c] for c in pattern]
    return Strip("p", 0.6, 4, drains + ["VDDA"], gates, ["top" if g == "n1" else "bot" for g in gates])


def draw_comparator():
    sheet = Sheet("estro_comp")
    n, p = "n", "p"

    # NMOS, regular threshold
    logic_n = Row(Strip(n, 0.42, 0.5, ["dec", "VSS", "dec_n"], ["y", "dec"]),
                  Strip(n, 0.42, 0.5, ["z", "VSS"], ["PD_H"]),
                  Strip(n, 0.84, 0.5, ["z", "za", "VSS"], ["dec", "BIAS_OK"]),
                  Strip(n, 1.0, 0.5, ["DEC_H", "VSS"], ["z"]))
    mirror = Row(Strip(n, 0.42, 0.5, ["d1", "h1"], ["dec"]),
                 Strip(n, 1.5, 4, ["h1", "VSS", "h2"], ["IBN", "IBN"]),
                 Strip(n, 0.42, 0.5, ["h2", "d2"], ["dec_n"]),
                 Strip(n, 2.0, 4, ["m8", "VSS", "y"], ["m8", "m8"]))
    tail = ["VSS", "tail"] * 3 + ["VSS"]
    tails = [Row(Strip(n, 2.0, 4, tail, ["IBN"] * 6)) for _ in range(2)]

    # native input pair, ABBA, with its cascodes
    pair = Strip(n, 10.0, 2, ["d1", "tail", "d2", "tail", "d1"], ["INP", "INN", "INN", "INP"],
                 ["bot", "top", "top", "bot"], native=True)
    # The input tracks sit between quiet ones. Next to the n2 track, INN picked
    # up 2 fF from the load node, which swings as the comparator flips.
    natives = Row(Strip(n, 4.0, 1, ["n1", "d1"], ["IBN"], native=True), pair,
                  Strip(n, 4.0, 1, ["d2", "n2"], ["IBN"], native=True),
                  order=["n1", "d1", "tail", "INP", "VSS", "INN", "IBN", "d2", "n2"])

    # PMOS: output copies, loads, logic
    copies = Row(Strip(p, 0.6, 4, ["m8", "VDDA", "y", "VDDA", "m8"], ["n1", "n2", "n2", "n1"],
                       ["bot", "top", "top", "bot"]))
    loads = [Row(load_strip(pattern)) for pattern in LOAD_PATTERN]
    logic_p = Row(Strip(p, 0.42, 0.5, ["y", "VDDA"], ["BIAS_OK"]),
                  Strip(p, 1.0, 0.5, ["dec", "VDDA", "dec_n"], ["y", "dec"]),
                  Strip(p, 2.0, 0.5, ["DEC_H", "VDDA", "zb", "z", "zb"], ["z", "PD_H", "dec", "BIAS_OK"]))

    # floorplan: trunks on the left, two NMOS rings, then the n-well
    groups = [([logic_n, mirror] + tails, n, False), ([natives], n, True), ([copies] + loads + [logic_p], p, False)]
    inner = max(row.width for rows, _, _ in groups for row in rows)
    width = inner + 2 * (2 * TAP_WIDTH + OUTER_RING + RING_MARGIN)
    x0 = len(COMP_TRUNKS) * TRUNK_PITCH + 0.6
    trunks = trunks_for(COMP_TRUNKS[::-1], x0 - 0.8)
    y = 0.0
    for rows, kind, native in groups:
        offset = 0 if kind == p else TAP_WIDTH + OUTER_RING
        top = group(sheet, rows, x0 + offset, y, width - 2 * offset, trunks, kind,
                    "VDDA" if kind == p else "VSS", native)
        y = top + RING_GAP
    draw_trunks(sheet, trunks, COMP_PORTS)
    markers(sheet)
    return sheet


# ------------------------------------------------------------------------------
# Deep n-well and MIM layers
# ------------------------------------------------------------------------------
DNWELL = (64, 18)
VIA2   = (69, 44)
MET3   = (70, 20)
VIA3   = (70, 44)
MET4   = (71, 20)
CAPM   = (89, 44)

NW_SIDE     = 0.235   # half of the 1.27 um spacing of low-voltage n-wells, less half a strip gap
NW_ENCLOSE  = 0.20
TAP_GAP     = 0.30
DNW_EDGE    = 0.45    # n-well ring beyond the deep n-well edge
DNW_RING    = 1.50    # n-well ring width, at least 1.03 inside the deep n-well
WELL_GAP    = 0.60
HVI_GROW    = 0.50


# ------------------------------------------------------------------------------
# Schematic reading
# ------------------------------------------------------------------------------
class Device:
    def __init__(self, name, nets, model, values):
        self.name, self.nets, self.model = name, nets, model
        self.w, self.l = float(values.get("w", 0)), float(values.get("l", 0))
        self.nf = int(float(values.get("nf", 1)))

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n"


def read_cell(name, folder="cells", prefix="", outer=None):
    """Devices of one subcircuit, flattened; well junction models are returned apart."""
    text = re.sub(r"\n\+", " ", pathlib.Path(folder, f"{name}.spice").read_text())
    body = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    ports = body[1].split()
    nets = dict(zip(ports, outer or ports))
    devices, junctions = [], []
    for line in body[2].splitlines():
        words = line.split("*")[0].split()
        if not words or words[0][0] not in "XxDd":
            continue
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model, nodes = nodes[-1], [nets.get(node, prefix + node) for node in nodes[:-1]]
        if words[0][0] in "Dd" or "parasitic" in model:
            junctions.append(words[0])
        elif model.startswith("sky130_fd_pr__"):
            devices.append(Device(prefix + words[0], nodes, model, values))
        else:
            _, inner, more = read_cell(model, folder, f"{prefix}{words[0].lower()}_", nodes)
            devices += inner
            junctions += more
    return ports, devices, junctions


class ShortStrip(Strip):
    """Gates too short for a metal1 stub between their sources and drains, contacted beyond the strip's end."""

    REACH = 0.50

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.length += self.REACH

    def draw(self, sheet, x, y):
        stubs = super().draw(sheet, x + self.REACH, y)
        contact = y + self.w + GATE_CONTACT
        moved = []
        for net, sx, sy in stubs[len(self.diffs):]:
            sheet.shapes[MCON].remove(tuple(snap(v) for v in (sx - CONT / 2, contact, sx + CONT / 2, contact + CONT)))
            sheet.rect(LI, x + 0.06, contact - 0.08, sx, contact + CONT + 0.08)
            sheet.rect(MCON, x + 0.15 - CONT / 2, contact, x + 0.15 + CONT / 2, contact + CONT)
            moved.append((net, x + 0.15, sy))
        return stubs[:len(self.diffs)] + moved


def merged(devices):
    """Equal devices in parallel, written one finger to an instance, as one multi-finger device."""
    groups = {}
    for device in devices:
        key = (device.model, tuple(device.nets), round(device.w / device.nf, 4), device.l)
        groups.setdefault(key, []).append(device)
    result = []
    for (model, nets, finger, length), same in groups.items():
        fingers = sum(d.nf for d in same)
        result.append(Device(same[0].name, list(nets), model, {"w": finger * fingers, "l": length, "nf": fingers}))
    return result


def number(device):
    """The schematic's device number: 12 for xnat12_3, the third finger of segment 12."""
    return int(re.search(r"\d+", device.name)[0])


# A gate shorter than this leaves too little room for its metal1 stub between
# the source and drain stubs, so it is contacted beyond the strip's end.
SHORT_GATE = 2 * (M1_WIDTH + M1_SPACE) - SD


def strip_of(device, side="top"):
    drain, gate, source = device.nets[:3]
    diffs = [drain if index % 2 == 0 else source for index in range(device.nf + 1)]
    kind = ShortStrip if device.l < SHORT_GATE else Strip
    return kind(device.kind, snap(device.w / device.nf), device.l, diffs, [gate] * device.nf,
                [side] * device.nf, native="nvt" in device.model)


def split(device, width):
    """A device as even parts of whole fingers, each drawn no longer than width."""
    reach = ShortStrip.REACH if device.l < SHORT_GATE else 0.0
    most = max(1, int((width - SD - reach) / (device.l + SD) + 1e-9))
    parts = math.ceil(device.nf / most)
    finger = device.w / device.nf
    sizes = [device.nf // parts + (index < device.nf % parts) for index in range(parts)]
    return [Device(device.name, list(device.nets), device.model, {"w": finger * nf, "l": device.l, "nf": nf})
            for nf in sizes]


def pack(strips, width, order=()):
    """Strips into rows no wider than width, in the order given."""
    rows, current, used = [], [], 0.0
    for strip in strips:
        if current and used + STRIP_GAP + strip.length > width:
            rows.append(Row(*current, order=order))
            current, used = [], 0.0
        used += (STRIP_GAP if current else 0) + strip.length
        current.append(strip)
    if current:
        rows.append(Row(*current, order=order))
    return rows


class Spacer:
    """Empty room in a row."""

    kind, w, l, below, above, native, diffs, gates = None, 0.0, 1.0, 0.0, 0.0, False, [], []

    def __init__(self, length):
        self.length = max(0.0, length)

    def draw(self, sheet, x, y):
        return []


STRIPE = TAP_WIDTH + 0.4


def halves(strips, half):
    """Rows of two halves, each at most half wide, around a gap for a tap stripe; returns
    the rows and the stripe's offset from their left end."""
    parts = pack(strips, half)
    assert all(part.width <= half for part in parts), "a strip is longer than half a row"
    rows = []
    for left, right in zip(parts[::2], parts[1::2] + [None]):
        more = [*right.strips, Spacer(half - right.width)] if right else [Spacer(half + STRIP_GAP)]
        rows.append(Row(*left.strips, Spacer(half - left.width), Spacer(STRIPE), *more))
    return rows, half + 2 * STRIP_GAP + STRIPE / 2


def short_gates(sheet, rows):
    """Short gates need a poly head for their contact and one merged NPC over the row of contacts."""
    for row in rows:
        for strip in row.strips:
            if strip.l >= CONT + 0.1:
                continue
            x0, y0, x1, y1 = strip.box
            contact = y1 + GATE_CONTACT
            for index in range(len(strip.gates)):
                centre = x0 + SD + index * (strip.l + SD) + strip.l / 2
                sheet.rect(POLY, centre - CONT / 2 - 0.05, contact - 0.08, centre + CONT / 2 + 0.05,
                           contact + CONT + 0.08)
            sheet.rect(NPC, x0 + SD - 0.1, contact - NPC_GROW, x1 - SD + 0.1, contact + CONT + NPC_GROW)


def trunk_nets(ports, groups):
    """Ports, and every net that more than one row or structure uses."""
    count = {}
    for nets in groups:
        for net in dict.fromkeys(nets):
            count[net] = count.get(net, 0) + 1
    return list(dict.fromkeys(list(ports) + [net for net, times in count.items() if times > 1]))


def row_nets(row):
    return [net for strip in row.strips for net in strip.diffs + strip.gates + getattr(strip, "extra", [])]


def native_marks(sheet, rows):
    for strip in (s for row in rows for s in row.strips if s.native):
        x0, y0, x1, y1 = strip.box
        sheet.rect(LVTN, x0 - LVTN_GROW, y0 - strip.below - LVTN_GROW, x1 + LVTN_GROW, y1 + strip.above + LVTN_GROW)


def hvi_over(sheet, box):
    x0, y0, x1, y1 = box
    sheet.rect(HVI, x0 - HVI_GROW, y0 - HVI_GROW, x1 + HVI_GROW, y1 + HVI_GROW)


def port_stubs(sheet, trunks, ports, y):
    """A port that no device uses still gets a labelled piece of trunk."""
    for net in ports:
        if len(trunks[net]) == 1:
            trunks[net].append(y)


# ------------------------------------------------------------------------------
# Low-voltage PMOS in wells of their own
# ------------------------------------------------------------------------------
class WellStrip(Strip):
    """A strip in an n-well of its own, tapped at its left end to the body net."""

    def __init__(self, device, body, lvt=True):
        base = strip_of(device)
        super().__init__("p", base.w, base.l, base.diffs, base.gates, base.sides)
        self.body, self.lvt, self.extra = body, lvt, [body]
        self.core = self.length
        self.offset = NW_SIDE + NW_ENCLOSE + TAP_WIDTH + TAP_GAP
        self.length = self.offset + self.core + NW_ENCLOSE + NW_SIDE

    def draw(self, sheet, x, y):
        start = x + self.offset
        self.length, whole = self.core, self.length
        stubs = super().draw(sheet, start, y)
        self.length = whole
        self.box = (start, y, start + self.core, y + self.w)
        tap0 = x + NW_SIDE + NW_ENCLOSE
        tap1 = tap0 + TAP_WIDTH
        centre = (tap0 + tap1) / 2
        sheet.rect(TAP, tap0, y, tap1, y + self.w)
        low, high = contact_row(sheet, LICON, centre, y + 0.06, y + self.w - 0.06)
        sheet.rect(LI, centre - CONT / 2, low - LI_END, centre + CONT / 2, high + LI_END)
        bottom, _ = contact_row(sheet, MCON, centre, low - LI_END, high + LI_END, pitch=MCON_PITCH)
        stubs.append((self.body, centre, bottom - 0.06))
        sheet.rect(NSDM, tap0 - IMPLANT, y - IMPLANT, tap1 + IMPLANT, y + self.w + IMPLANT)
        sheet.rect(PSDM, start - IMPLANT, y - IMPLANT, start + self.core + IMPLANT, y + self.w + IMPLANT)
        well = sheet.rect(NWELL, x + NW_SIDE, y - NW_ENCLOSE, start + self.core + NW_ENCLOSE, y + self.w + NW_ENCLOSE)
        sheet.wells.append(("n-well", self.body, well))
        if self.lvt:
            sheet.rect(LVTN, start - LVTN_GROW, y - ENDCAP - LVTN_GROW, start + self.core + LVTN_GROW,
                       y + self.w + LVTN_GROW)
        return stubs


def guarded(sheet, rows, x, y, width, trunks, supply):
    """Rows that bring their own wells and implants, inside a p-tap ring."""
    t = TAP_WIDTH
    inner = x + t + RING_MARGIN
    top = draw_rows(sheet, rows, inner, y + t + RING_MARGIN, width - 2 * (inner - x), trunks)
    ring_top = top + RING_MARGIN - 0.35 + t
    ring(sheet, x, y, x + width, ring_top, "p")
    tie(sheet, x + t / 2, y + t / 2, supply, trunks)
    return ring_top


def isolated(sheet, rows, x, y, width, trunks, well, deep):
    """NMOS rows in an isolated p-well tapped to well, inside a deep n-well whose ring is at deep."""
    t = TAP_WIDTH
    p_at = DNW_RING + WELL_GAP
    inner = p_at + t + RING_MARGIN
    top = draw_rows(sheet, rows, x + inner, y + inner, width - 2 * inner, trunks)
    p_top = top + RING_MARGIN - 0.35 + t
    ring(sheet, x + p_at, y + p_at, x + width - p_at, p_top, "p")
    tie(sheet, x + p_at + t / 2, y + p_at + t / 2, well, trunks)
    outer_top = p_top + WELL_GAP + DNW_RING
    n_at = (DNW_RING - t) / 2
    ring(sheet, x + n_at, y + n_at, x + width - n_at, outer_top - n_at, "n")
    tie(sheet, x + n_at + t / 2, y + n_at + t / 2, deep, trunks)
    for box in ((x, y, x + width, y + DNW_RING), (x, outer_top - DNW_RING, x + width, outer_top),
                (x, y, x + DNW_RING, outer_top), (x + width - DNW_RING, y, x + width, outer_top)):
        sheet.rect(NWELL, *box)
    deep_well = sheet.rect(DNWELL, x + DNW_EDGE, y + DNW_EDGE, x + width - DNW_EDGE, outer_top - DNW_EDGE)
    p_well = (x + DNW_RING, y + DNW_RING, x + width - DNW_RING, outer_top - DNW_RING)
    sheet.wells += [("p-well", well, p_well), ("deep n-well", deep, deep_well)]

    ix0, iy0, ix1, iy1 = x + p_at + t, y + p_at + t, x + width - p_at - t, p_top - t
    sheet.rect(NSDM, ix0 + IMPLANT, iy0 + IMPLANT, ix1 - IMPLANT, iy1 - IMPLANT)
    sheet.rect(HVNTM, ix0 + HVNTM_GROW, iy0 + HVNTM_GROW, ix1 - HVNTM_GROW, iy1 - HVNTM_GROW)
    native_marks(sheet, rows)
    return outer_top


# ------------------------------------------------------------------------------
# MIM unit array
# ------------------------------------------------------------------------------
MIM_SPACE  = 1.50     # capm to capm: 1.34 um to an unrelated plate, 1.2 um between plates
MIM_PLATE  = 0.14     # metal3 beyond capm
MIM_CLEAR  = 0.45     # capm to the centre of a metal2 track
MIM_REACH  = 1.55     # capm to the first metal2 track: the tabs that reach it are unrelated metal3
MIM_ABOVE  = 1.60     # a dummy's tab on the ground track to the next capm
TAB_OFFSET = 0.90     # active plates tap left of the centre, dummies right
SLOT_PITCH = 0.48
SLOT_WIDTH = 0.28
M4_WIDTH   = 0.40
TAB_WIDTH  = 0.40
SPINE      = 0.50


def centre_pairs(cells, rows, cols):
    """Point-symmetric pairs of grid cells, nearest the centre first."""
    return sorted({tuple(sorted([(r, c), (rows - 1 - r, cols - 1 - c)])) for r, c in cells},
                  key=lambda pair: ((pair[0][0] - (rows - 1) / 2) ** 2 + ((pair[0][1] - (cols - 1) / 2) / 2) ** 2,
                                    pair))


def deal(cells, counts, shape=None):
    """Point-symmetric pairs of cells, nearest the centre first, dealt to nets in proportion."""
    rows, cols = shape or (max(r for r, _ in cells) + 1, max(c for _, c in cells) + 1)
    pairs = centre_pairs(cells, rows, cols)
    left = dict(counts)
    placed = {}

    # nets with an odd count share the innermost pairs, smallest first
    odd = sorted((net for net in counts if counts[net] % 2), key=lambda net: (net == "dummy", counts[net], net))
    assert len(odd) % 2 == 0, odd
    for (first, second), pair in zip(zip(odd[::2], odd[1::2]), list(pairs)):
        placed[pair[0]], placed[pair[1]] = first, second
        left[first] -= 1
        left[second] -= 1
        pairs.remove(pair)

    # the rest in proportion, so every net spreads alike from the centre out
    total = sum(left.values())
    share = dict(left)
    given = {net: 0 for net in counts}
    for index, pair in enumerate(pairs):
        able = [net for net in counts if left[net] >= 2]
        net = max(able, key=lambda n: (share[n] * (index + 1) / (total / 2) - 2 * given[n], share[n]))
        placed[pair[0]], placed[pair[1]] = net, net
        left[net] -= 2
        given[net] += 1
    return placed


def deal_rows(rows, cols, counts):
    """Point-symmetric pairs laid row by row from the centre rows out. The largest net is
    spread evenly over every row and the others follow one after another, so each row
    holds few plate nets and needs few tracks, and every net is centred on the array."""
    base = max(counts, key=lambda n: (counts[n], n))
    stream, odd = [], []
    for net in sorted(counts, key=lambda n: (n[1] == n[0], -counts[n], n)):
        if net != base:
            stream += [(net, net)] * (counts[net] // 2)
        if counts[net] % 2:
            odd.append(net)
    assert len(odd) % 2 == 0, odd
    stream = [(a, b) for a, b in zip(odd[::2], odd[1::2])] + stream
    pairs = rows // 2
    spread = counts[base] // 2
    placed = {}
    for index, r in enumerate(sorted(range(pairs), key=lambda r: -r)):
        many = round((index + 1) * spread / pairs) - round(index * spread / pairs)
        columns = {min(cols - 1, int((i + 0.5) * cols / many)) for i in range(many)} if many else set()
        for c in range(cols):
            a, b = (base, base) if c in columns else stream.pop(0)
            placed[r, c], placed[rows - 1 - r, cols - 1 - c] = a, b
    assert not stream
    return placed


def mim_array(sheet, capacitors, x, y, trunks, dummy, width):
    """Equal MIM units, common-centroid, with a ring of dummies, about width wide; returns the top."""
    side = capacitors[0].w
    counts = {}
    for cap in capacitors:
        assert abs(cap.w - side) < 1e-6 and abs(cap.l - side) < 1e-6, cap.name
        counts[tuple(cap.nets[:2])] = counts.get(tuple(cap.nets[:2]), 0) + 1
    total = sum(counts.values())
    cols = max(2, int((width - 2 * SPINE - 3.5) / (side + MIM_SPACE)) - 2)
    rows = math.ceil(total / cols)
    rows += rows % 2
    spare = rows * cols - total
    if spare:
        counts[(dummy, dummy)] = spare
    placed = deal_rows(rows, cols, counts)

    # the grid with its dummy ring; (top, bottom) nets of every cell
    grid = {}
    for r in range(rows + 2):
        for c in range(cols + 2):
            grid[r, c] = placed.get((r - 1, c - 1), (dummy, dummy))
    bottoms = sorted({b for t, b in counts if b != dummy})
    pitch_x = side + MIM_SPACE

    # gaps: gap r lies above row r
    gaps, bases, level = [], [], y + 1.6
    for r in range(rows + 2):
        bases.append(level)
        above = [grid[r + 1, c][1] for c in range(cols + 2)] if r + 1 < rows + 2 else []
        nets = [net for net in bottoms if net in above]
        vss = level + side + MIM_CLEAR
        slots = {net: level + side + MIM_REACH + index * SLOT_PITCH for index, net in enumerate(nets)}
        last = max(slots.values(), default=vss)
        vdda = max(last, vss + 0.7)
        gaps.append((vss, slots, vdda))
        level = max(vdda + 0.5, last + MIM_CLEAR, vss + MIM_ABOVE)

    top_nets = sorted({t for t, b in counts if t != dummy})
    assert len(top_nets) <= 1, top_nets
    upper = top_nets[0] if top_nets else dummy
    left = x + 2 * SPINE + 3.5
    for (r, c), (top, bottom) in grid.items():
        x0, y0 = left + c * pitch_x, bases[r]
        centre = x0 + side / 2
        sheet.rect(CAPM, x0, y0, x0 + side, y0 + side)
        sheet.rect(MET3, x0 - MIM_PLATE, y0 - MIM_PLATE, x0 + side + MIM_PLATE, y0 + side + MIM_PLATE)
        sheet.rect(MET4, x0 + 0.1, y0 + 0.1, x0 + side - 0.1, y0 + side - 0.1)
        count = int((side - 0.8 - 0.2) / 0.6) + 1
        for i in range(count):
            for j in range(count):
                vx = x0 + side / 2 + (i - (count - 1) / 2) * 0.6
                vy = y0 + side / 2 + (j - (count - 1) / 2) * 0.6
                sheet.rect(VIA3, vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)

        # top plate: the dummy net up, the other down
        if top == dummy:
            track = gaps[r][0]
            sheet.rect(MET4, centre - TAB_WIDTH / 2, y0 + side - 0.1, centre + TAB_WIDTH / 2, track + M4_WIDTH / 2)
        else:
            track = gaps[r - 1][2]
            sheet.rect(MET4, centre - TAB_WIDTH / 2, track - M4_WIDTH / 2, centre + TAB_WIDTH / 2, y0 + 0.1)

        # bottom plate: a dummy's up to the dummy track, the others down to their own
        if bottom == dummy:
            track, tab = gaps[r][0], centre + TAB_OFFSET
            sheet.rect(MET3, tab - TAB_WIDTH / 2, y0 + side, tab + TAB_WIDTH / 2, track + 0.2)
            sheet.rect(VIA3, tab - 0.1, track - 0.1, tab + 0.1, track + 0.1)
        else:
            track, tab = gaps[r - 1][1][bottom], centre - TAB_OFFSET
            sheet.rect(MET3, tab - TAB_WIDTH / 2, track - 0.165, tab + TAB_WIDTH / 2, y0)
            sheet.rect(VIA2, tab - 0.1, track - 0.1, tab + 0.1, track + 0.1)
    right = left + (cols + 2) * pitch_x - MIM_SPACE

    # tracks and spines
    spine = {dummy: left - 1.8, upper: left - 1.8 - SPINE - 0.6}
    for r, (vss, slots, vdda) in enumerate(gaps):
        used_top = any(grid[r, c][0] == dummy or grid[r, c][1] == dummy for c in range(cols + 2))
        used_low = r + 1 < rows + 2 and any(grid[r + 1, c][0] == upper != dummy for c in range(cols + 2))
        for net, track, used in ((dummy, vss, used_top), (upper, vdda, used_low)):
            if used:
                sheet.rect(MET4, spine[net] - SPINE / 2, track - M4_WIDTH / 2, right, track + M4_WIDTH / 2)
                sheet.rect(VIA3, spine[net] - 0.1, track - 0.1, spine[net] + 0.1, track + 0.1)
                sheet.rect(MET3, spine[net] - SPINE / 2, track - 0.2, spine[net] + SPINE / 2, track + 0.2)
        for net, track in slots.items():
            sheet.rect(MET2, trunks[net][0] - 0.2, track - SLOT_WIDTH / 2, right, track + SLOT_WIDTH / 2)
            trunks[net].append(track)
    high = max(max(g[0], g[2]) for g in gaps)
    for index, (net, sx) in enumerate(spine.items()):
        if net not in trunks:
            continue
        low = y + 0.3 + index * 0.7
        sheet.rect(MET3, sx - SPINE / 2, low - 0.2, sx + SPINE / 2, high + 0.2)
        sheet.rect(VIA2, sx - 0.1, low - 0.1, sx + 0.1, low + 0.1)
        sheet.rect(MET2, trunks[net][0] - 0.2, low - TRACK_WIDTH / 2, sx + 0.2, low + TRACK_WIDTH / 2)
        trunks[net].append(low)
    return high + 1.0, right


# ------------------------------------------------------------------------------
# estro_div
# ------------------------------------------------------------------------------
# Twelve string units in two rows, common-centroid: every set U1..UT with T = 8,
# 10 or 12 is point-symmetric about the array centre, and so is U1 with U2.
UNIT_PLACES = ((9, 5, 1, 4, 8, 12),
               (11, 7, 3, 2, 6, 10))
ROW_WIDTH = 24.0
WELL_WIDTH = 24.0


class DummyStrip(ShortStrip):
    """A TAP dummy. Its left diffusion joins the right one on li below the strip and carries no
    metal1, so the gate's stub at the left end has no TAP wire beside it."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.below = 0.60

    def draw(self, sheet, x, y):
        first = len(sheet.shapes.get(MCON, []))
        stubs = super().draw(sheet, x, y)
        (_, left, _), (_, right, _) = stubs[:2]
        sheet.shapes[MCON][first:] = [box for box in sheet.shapes[MCON][first:]
                                      if abs((box[0] + box[2]) / 2 - left) > 0.01]
        strap = y - ENDCAP - 0.12
        sheet.rect(LI, left - CONT / 2, strap - CONT, left + CONT / 2, y + 0.1)
        sheet.rect(LI, right - CONT / 2, strap - CONT, right + CONT / 2, y + 0.1)
        sheet.rect(LI, left - CONT / 2, strap - CONT, right + CONT / 2, strap)
        return stubs[1:]


def tap_switch(device):
    """A device on TAP, with TAP on the right and the gate contacted beyond the left end, so that
    the gate's metal1 stub stands beside the plate's stub and not beside TAP's."""
    drain, gate, source = device.nets[:3]
    plate = source if drain == "TAP" else drain
    if plate == "TAP":
        return DummyStrip("n", snap(device.w), device.l, ["TAP", "TAP"], [gate])
    return ShortStrip("n", snap(device.w), device.l, [plate, "TAP"], [gate])


def draw_divider():
    sheet = Sheet("estro_div")
    ports, devices, _ = read_cell("estro_div")
    by_name = {d.name.lower(): d for d in devices}

    # string units and their dummies
    units = sorted(merged(d for d in devices if "01v8_lvt" in d.model), key=number)
    assert len(units) == 12, len(units)
    dummy = Device("dummy", ["VDDA"] * 4, units[0].model, {"w": units[0].w, "l": units[0].l, "nf": units[0].nf})
    unit_rows = []
    for places in UNIT_PLACES:
        strips = [WellStrip(dummy, "VDDA")] + [WellStrip(units[k - 1], units[k - 1].nets[2]) for k in places]
        unit_rows.append(Row(*strips, WellStrip(dummy, "VDDA")))

    # 5 V devices by type, in schematic order
    capacitors = [d for d in devices if "cap_mim" in d.model]
    others = merged(d for d in devices if "01v8_lvt" not in d.model and d not in capacitors)
    # The Cb switch's gate stub beside TAP's took 0.39 fF, a 6.5 mV peak as COLD set at ss, -40 C
    switches = [d for d in others if d.nf == 1 and "TAP" in (d.nets[0], d.nets[2])]
    nmos, nmos_stripe = halves([tap_switch(d) if d in switches else strip_of(d) for d in others if d.kind == "n"],
                               ROW_WIDTH)
    pmos, pmos_stripe = halves([strip_of(d) for d in others if d.kind == "p"], ROW_WIDTH)

    # floorplan: trunks on the left, the capacitor array, then the transistors
    plates = sorted({net for cap in capacitors for net in cap.nets[:2]})
    nets = trunk_nets(ports, [row_nets(row) for row in nmos + pmos + unit_rows] + [plates, ["VSS", "VDDA"]])
    x0 = len(nets) * TRUNK_PITCH + 0.6
    trunks = trunks_for(nets[::-1], x0 - 0.8)
    margin = 2 * (2 * TAP_WIDTH + OUTER_RING + RING_MARGIN)
    offset = TAP_WIDTH + OUTER_RING

    widest = max(row.width for row in nmos + pmos + unit_rows) + margin
    y, _ = mim_array(sheet, capacitors, x0, 0.0, trunks, "VSS", widest)
    base = y
    width = max(row.width for row in nmos) + margin
    y = group(sheet, nmos, x0 + offset, y, width - 2 * offset, trunks, "n", "VSS", stripe=nmos_stripe) + RING_GAP
    native_marks(sheet, nmos)
    wide = max(row.width for row in pmos) + margin
    y = group(sheet, pmos, x0, y, wide, trunks, "p", "VDDA", stripe=pmos_stripe)
    hvi_over(sheet, (x0, base, x0 + max(width, wide), y))
    y += RING_GAP + HVI_GROW
    width = max(row.width for row in unit_rows) + margin
    guarded(sheet, unit_rows, x0 + offset, y, width - 2 * offset, trunks, "VSS")
    short_gates(sheet, unit_rows)
    port_stubs(sheet, trunks, ports, -1.0)
    draw_trunks(sheet, trunks, ports)
    return sheet


# ------------------------------------------------------------------------------
# estro_ref
# ------------------------------------------------------------------------------
NATIVE_COLUMNS = 8


def native_grid(fixed, segments, well):
    """Native fingers on a grid: the segments fill the middle, each dealt in point-symmetric
    pairs, and the fixed part surrounds them. A linear gradient then scales every segment
    alike, so the steps of the code keep their order. Rows end in dummy fingers."""
    width = {}
    fingers = {}
    for device in fixed + segments:
        net = device.nets[2]
        width[net] = snap(device.w / device.nf)
        fingers[net] = fingers.get(net, 0) + device.nf
    inner = sum(fingers[d.nets[2]] for d in segments)
    total = inner + sum(fingers[d.nets[2]] for d in fixed)
    rows = math.ceil(total / NATIVE_COLUMNS)
    shape = (rows, NATIVE_COLUMNS)
    # whole point-symmetric pairs from the centre out, so the middle is symmetric too
    places = [(r, c) for r in range(rows) for c in range(NATIVE_COLUMNS)]
    cells = [cell for pair in centre_pairs(places, rows, NATIVE_COLUMNS) for cell in pair]
    middle = cells[:inner + inner % 2]
    placed = deal(middle, {d.nets[2]: fingers[d.nets[2]] for d in segments} | ({"dummy": 1} if inner % 2 else {}), shape)
    outer = {d.nets[2]: fingers[d.nets[2]] for d in fixed}
    spare = rows * NATIVE_COLUMNS - len(middle) - sum(outer.values())
    placed |= deal(cells[len(middle):], outer | ({"dummy": spare} if spare else {}), shape)

    drain = fixed[0].nets[0]
    length = fixed[0].l
    dummy = Strip("n", width[fixed[0].nets[2]], length, [well, well], [well], native=True)
    grid = []
    for r in range(rows):
        strips = [dummy]
        for c in range(NATIVE_COLUMNS):
            net = placed[r, c]
            if net == "dummy":
                strips.append(dummy)
            else:
                strips.append(Strip("n", width[net], length, [drain, net], [well], native=True))
        grid.append(Row(*strips, dummy))
    return grid


def draw_reference():
    """Rows stay narrow enough that every diffusion lies within 15 um of the p-well's tap ring."""
    sheet = Sheet("estro_ref")
    ports, devices, _ = read_cell("estro_ref")
    well, deep = "VREF", "VDRAIN"
    natives = merged(d for d in devices if "nvt" in d.model)
    fixed = [d for d in natives if d.nets[2] == well]
    segments = sorted((d for d in natives if d not in fixed), key=number)
    switches = [d for d in devices if "g5v0d10v5" in d.model]
    diodes = [d for d in devices if "01v8" in d.model]
    inside = merged(d for d in switches if d.nets[3] == well)
    outside = merged(d for d in switches if d.nets[3] != well)

    native_rows = native_grid(fixed, segments, well)
    switch_rows = pack([strip_of(d) for d in inside], WELL_WIDTH)
    outer_rows = pack([strip_of(d) for d in outside], ROW_WIDTH)
    diode_rows = pack([strip_of(part) for d in merged(diodes) for part in split(d, ROW_WIDTH)], ROW_WIDTH)

    rows = native_rows + switch_rows + outer_rows + diode_rows
    nets = trunk_nets(ports, [row_nets(row) for row in rows] + [[well, deep, "VSS"]])
    x0 = len(nets) * TRUNK_PITCH + 0.6
    trunks = trunks_for(nets[::-1], x0 - 0.8)
    inner = max(row.width for row in rows)
    width = inner + 2 * (DNW_RING + WELL_GAP + TAP_WIDTH + RING_MARGIN)
    y = isolated(sheet, native_rows + switch_rows, x0, 0.0, width, trunks, well, deep)
    if outer_rows:
        y = group(sheet, outer_rows, x0, y + RING_GAP, width, trunks, "n", "VSS")
    hvi_over(sheet, (x0, 0.0, x0 + width, y))
    y += RING_GAP + HVI_GROW
    group(sheet, diode_rows, x0, y, width, trunks, "n", "VSS", thin=True)
    short_gates(sheet, diode_rows)
    port_stubs(sheet, trunks, ports, -1.0)
    draw_trunks(sheet, trunks, ports)
    return sheet


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------
CELLS = {"estro_comp": draw_comparator, "estro_div": draw_divider, "estro_ref": draw_reference}


def lvs_schematic(name, folder="cells"):
    """The schematic as LVS reads it: without the divider's unit well diodes, which no extractor draws."""
    text = re.sub(r"\n\+", " ", pathlib.Path(folder, f"{name}.spice").read_text())
    kept, used = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and "parasitic" in line:
            continue
        if words and words[0][0] in "Xx" and not any("sky130_fd_pr__" in w for w in words):
            used.append([w for w in words if "=" not in w][-1])
        kept.append(line)
    return "\n".join(kept + [lvs_schematic(inner, folder) for inner in dict.fromkeys(used)]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Draws the ESTRO core leaf cells as GDS.")
    parser.add_argument("--out", default="build/layout", help="folder for CELL.gds")
    parser.add_argument("--wells", action="store_true", help="print each drawn well's area and perimeter")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        sheet = CELLS[name]()
        cell = sheet.finish()
        library.add(cell)
        library.write_gds(out / f"{name}.gds")
        # only a cell that still holds well junctions needs a schematic of its own for LVS
        lvs = out / f"{name}.lvs.spice"
        if read_cell(name)[2]:
            lvs.write_text(lvs_schematic(name))
        else:
            lvs.unlink(missing_ok=True)
        x0, y0 = cell.bounding_box()[0]
        x1, y1 = cell.bounding_box()[1]
        print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
        if args.wells:
            for kind, net, (wx0, wy0, wx1, wy1) in sheet.wells:
                width, height = wx1 - wx0, wy1 - wy0
                print(f"  {kind:12} {net:8} {width:6.2f} x {height:6.2f} um  area {width * height:7.1f} um2"
                      f"  perimeter {2 * (width + height):6.1f} um")


if __name__ == "__main__":
    main()
