#!/usr/bin/env python3
"""Draws dac8_loads (spice/dac8_loads.spice) on sky130A: build/gds/dac8_loads.gds, top cell dac8_loads.

One row of twelve res_high_po segments, w 1.41 l 77, standing upright (current along y, as in
R1 of dac8_bgr), drawn as the kit's own 1p41 segment: two 0.19 x 2.0 licon slots a head,
0.48 um of poly between segments. Left to right:

  dummy  R_L  A1 B1 B2 A2 A3 B3 B4 A4  R_D  dummy

R_A and R_B interleave as two ABBA groups, so each has its centroid at the row's centre and
a linear gradient cancels between them; R_L and R_D sit at the same distance from the centre.
Both series strings snake the same way (down, up, down, up from CALA or CALB), so each of them
carries current both ways through two segments. The dummies have both heads at VSS.
A p-tap ring around the row holds the substrate (the segments' body) at VSS; OUT, DUMP, CALA
and CALB leave at the top edge in met2.

Run: python3 layout/loads.py
"""
import sys
from pathlib import Path

import gdstk

from draw import LAYER, PIN, TEXT, Drawing, s, write

ROOT = Path(__file__).resolve().parent.parent
OUT_GDS = ROOT / "build" / "gds" / "dac8_loads.gds"

W, L = 1.41, 77.0       # segment of the netlist
HEAD = 2.08             # poly beyond the body: the 2.0 um licon slot and 0.08 of end cover
PITCH = W + 0.48        # the kit's segment spacing inside rpm
ROW = ["dummy", "RL", "A1", "B1", "B2", "A2", "A3", "B3", "B4", "A4", "RD", "dummy"]

# head nets, (top, bottom): the strings snake, so the heads they share are neighbours or
# joined in met2 over the other string's pair
NETS = {"dummy": ("VSS", "VSS"), "RL": ("OUT", "VSS"), "RD": ("DUMP", "VSS"),
        "A1": ("CALA", "NA1"), "A2": ("NA2", "NA1"), "A3": ("NA2", "NA3"), "A4": ("VSS", "NA3"),
        "B1": ("CALB", "NB1"), "B2": ("NB2", "NB1"), "B3": ("NB2", "NB3"), "B4": ("VSS", "NB3")}
PINS = ["OUT", "DUMP", "CALA", "CALB"]

cell = gdstk.Cell("dac8_loads")
draw = Drawing(cell)
rect, sq = draw.rect, draw.sq


def label(layer, name, box):
    x0, y0, x1, y1 = box
    cell.add(gdstk.Label(name, (s((x0 + x1) / 2), s((y0 + y1) / 2)), layer=TEXT[layer][0],
                         texttype=TEXT[layer][1]))
    cell.add(gdstk.rectangle((s(x0), s(y0)), (s(x1), s(y1)), layer=PIN[layer][0], datatype=PIN[layer][1]))


def head(x, y0):
    """The contacts of one head whose slots run from y0 to y0 + 2.0: slots, li, mcons, met1."""
    for dx in (0.255, 0.965):
        rect("licon", x + dx, y0, x + dx + 0.19, y0 + 2.0)
    rect("li", x, y0 - 0.08, x + W, y0 + 2.08)
    for i in range(4):
        for j in range(6):
            cx, cy = x + 0.165 + i * 0.36, y0 + 0.095 + j * 0.36
            sq("mcon", cx, cy, 0.17)
    rect("met1", x + 0.05, y0 - 0.055, x + W - 0.05, y0 + 2.055)


def via_12(x, y):
    sq("via", x, y, 0.15)
    rect("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    sq("met2", x, y, 0.32)


def main():
    xs = [k * PITCH for k in range(len(ROW))]
    xc = [x + W / 2 for x in xs]
    right = xs[-1] + W

    # segments
    top_y0, bot_y0 = L, -2.0          # lower ends of the head slots
    for x in xs:
        rect("poly", x, -HEAD, x + W, L + HEAD)
        rect("polyres", x, 0, x + W, L)
        rect("npc", x - 0.095, -HEAD - 0.095, x + W + 0.095, L + HEAD + 0.095)
        head(x, top_y0)
        head(x, bot_y0)
    rect("rpm", -0.2, -HEAD - 0.2, right + 0.2, L + HEAD + 0.2)
    rect("psdm", -0.11, -HEAD - 0.11, right + 0.11, L + HEAD + 0.11)

    # p-tap ring, 0.5 um clear of rpm
    r0, r1 = 0.7, 1.2                 # ring's inner and outer distance from the row
    bx0, by0, bx1, by1 = -r1, -HEAD - r1, right + r1, L + HEAD + r1
    ix0, iy0, ix1, iy1 = -r0, -HEAD - r0, right + r0, L + HEAD + r0
    for a, b, c, d in ((bx0, by0, bx1, iy0), (bx0, iy1, bx1, by1), (bx0, iy0, ix0, iy1), (ix1, iy0, bx1, iy1)):
        rect("tap", a, b, c, d)
        rect("li", a, b, c, d)
        rect("met1", a, b, c, d)
        rect("psdm", a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        horizontal = c - a > d - b
        n = int(((c - a) if horizontal else (d - b)) // 0.5)
        for i in range(n):
            t = (i + 0.5) * ((c - a) if horizontal else (d - b)) / n
            cx, cy = (a + t, (b + d) / 2) if horizontal else ((a + c) / 2, b + t)
            sq("licon", cx, cy, 0.17)
            sq("mcon", cx, cy, 0.17)
    label("met1", "VSS", (bx0 + 2.0, by0, bx0 + 3.0, iy0))

    # heads joined: neighbours in met1, across the other string's pair in met2
    heads = {}
    for k, name in enumerate(ROW):
        for side, net in zip(("top", "bottom"), NETS[name]):
            heads.setdefault((side, net), []).append(k)
    for (side, net), ks in heads.items():
        y0 = top_y0 if side == "top" else bot_y0
        if net == "VSS":
            # straight out to the ring
            for k in ks:
                if side == "top":
                    rect("met1", xs[k] + 0.05, y0, xs[k] + W - 0.05, iy1 + 0.1)
                else:
                    rect("met1", xs[k] + 0.05, iy0 - 0.1, xs[k] + W - 0.05, y0 + 2.0)
        elif len(ks) == 2 and ks[1] - ks[0] == 1:
            rect("met1", xs[ks[0]] + 0.05, y0 + 0.3, xs[ks[1]] + W - 0.05, y0 + 1.7)
        elif len(ks) == 2:
            y = y0 + 1.0
            for k in ks:
                via_12(xc[k], y)
            rect("met2", xc[ks[0]] - 0.15, y - 0.15, xc[ks[1]] + 0.15, y + 0.15)

    # pins: met2 from the head up across the ring to the top edge
    for net in PINS:
        (k,) = heads["top", net]
        y = top_y0 + 1.0
        via_12(xc[k], y)
        rect("met2", xc[k] - 0.15, y - 0.15, xc[k] + 0.15, by1)
        label("met2", net, (xc[k] - 0.15, by1 - 0.3, xc[k] + 0.15, by1))

    write(cell, OUT_GDS, ROOT)


if __name__ == "__main__":
    sys.exit(main())
