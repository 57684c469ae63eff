#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# estro_core.py  Drawn leaf cells of the ESTRO core
# ------------------------------------------------------------------------------
import argparse
import pathlib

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
            if (layer, datatype) not in (LICON, MCON, VIA):
                polygons = gdstk.boolean(polygons, [], "or", layer=layer, datatype=datatype)
            self.cell.add(*polygons)
        return self.cell


def contact_row(sheet, layer, x, y0, y1, size=CONT, pitch=CONT_PITCH):
    """Contacts of one size centred on x, spread evenly from y0 to y1; returns their y span."""
    count = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    start = (y0 + y1) / 2 - ((count - 1) * pitch + size) / 2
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


def draw_rows(sheet, rows, x, y, width, trunks):
    """Places rows upward from y, centred in width; returns the top of the last channel."""
    for row in rows:
        base = y + row.below
        left = x + (width - row.width) / 2
        stubs = []
        for strip in row.strips:
            stubs += strip.draw(sheet, left, base)
            left += strip.length + STRIP_GAP
        nets = list(dict.fromkeys(row.order + [net for net, _, _ in stubs]))
        track = base + row.above + 0.25 + TRACK_WIDTH / 2
        for net in nets:
            xs = [sx for n, sx, _ in stubs if n == net]
            for n, sx, sy in stubs:
                if n == net:
                    sheet.rect(MET1, sx - M1_WIDTH / 2, sy, sx + M1_WIDTH / 2, track + VIA_SIZE / 2 + 0.085)
                    via_stack(sheet, sx, track)
            if net in trunks:
                trunks[net].append(track)
                xs.append(trunks[net][0])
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
    for xa, xb, yc in ((x0 + 0.4, x1 - 0.4, y0 + mid), (x0 + 0.4, x1 - 0.4, y1 - mid)):
        count = int((xb - xa - CONT) / 0.51) + 1
        for index in range(count):
            cx = (xa + xb) / 2 + (index - (count - 1) / 2) * 0.51
            sheet.rect(LICON, cx - CONT / 2, yc - CONT / 2, cx + CONT / 2, yc + CONT / 2)
    for xc in (x0 + mid, x1 - mid):
        contact_row(sheet, LICON, xc, y0 + 0.4, y1 - 0.4, pitch=0.51)


def tie(sheet, ring_x, ring_y, net, trunks):
    """Joins a ring corner to its supply trunk on metal2."""
    via_stack(sheet, ring_x, ring_y, mcon=True)
    sheet.rect(MET2, trunks[net][0] - 0.2, ring_y - TRACK_WIDTH / 2, ring_x + 0.2, ring_y + TRACK_WIDTH / 2)
    trunks[net].append(ring_y)


def group(sheet, rows, x, y, width, trunks, kind, supply, native=False):
    """Rows inside one guard ring (and, for PMOS, its n-well and an outer p-tap ring)."""
    assert all(strip.kind == kind for row in rows for strip in row.strips)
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

    # implants and markers inside the ring
    ix0, iy0, ix1, iy1 = ring_x + t, ring_y + t, ring_right - t, ring_top - t
    if kind == "p":
        sheet.rect(PSDM, ix0 + IMPLANT, iy0 + IMPLANT, ix1 - IMPLANT, iy1 - IMPLANT)
        sheet.rect(NWELL, ring_x - NWELL_TAP, ring_y - NWELL_TAP, ring_right + NWELL_TAP, ring_top + NWELL_TAP)
        ring(sheet, x, y, x + width, ring_top + OUTER_RING + t, "p")
        tie(sheet, x + t / 2, y + t / 2, "VSS", trunks)
        return ring_top + OUTER_RING + t
    sheet.rect(NSDM, ix0 + IMPLANT, iy0 + IMPLANT, ix1 - IMPLANT, iy1 - IMPLANT)
    sheet.rect(HVNTM, ix0 + HVNTM_GROW, iy0 + HVNTM_GROW, ix1 - HVNTM_GROW, iy1 - HVNTM_GROW)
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
    return sheet.finish()


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------
CELLS = {"estro_comp": draw_comparator}


def main():
    parser = argparse.ArgumentParser(description="Draws the ESTRO core leaf cells as GDS.")
    parser.add_argument("--out", default="build/layout", help="folder for CELL.gds")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = CELLS[name]()
        library.add(cell)
        library.write_gds(out / f"{name}.gds")
        x0, y0 = cell.bounding_box()[0]
        x1, y1 = cell.bounding_box()[1]
        print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
