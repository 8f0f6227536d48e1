#!/usr/bin/env python3
"""Draws dac8_array (spice/dac8_array.spice) on sky130A: build/gds/dac8_array.gds, top cell dac8_array.

A script for this core alone. The picture, from the top:
  grid     18 x 18 pfet_01v8 W1 L3.25: the 256 LSB sources M1 in the inner 16 x 16, a ring of dummies
           (gate, source and drain at VDD). Rows in mirrored pairs: the two rows' sources face a
           shared VDD band (n-tap strip), their drains face the next pair; a met1 VDD plate covers
           the pair but its drain bands (it shields the VBP poly from the NS tracks above).
           Each row's gates are one poly bar, the VBP bar, contacted in the left dummy column's
           gap to a met2 VBP line. Each source's drain goes by a met1 stub to its unit's met2
           track in its column (NS<u>): a column holds the tracks of the units it hosts.
  channel  one met3 track a unit, joining its column tracks; a met4 drop a unit to the switch row.
  switches one row: per unit its cascode M2 (two fingers about a shared drain where W allows,
           gate on the met1 VBC bus, NS landing from its met4 drop) and, below it, its four lvt
           switches in two half-strips, A = CALA|SWA|NU|SWB|CALB and B = DUMP|SWD|NU|SWO|OUT,
           mirrored so that neighbours share their OUT and CALA or CALB regions. NU<u> is li
           only: the cascode's drain column down to a join over the two switch middles. The
           outer regions go down in met1 to the met2 buses OUT, CALA, CALB, DUMP (CALA and CALB
           side by side, the same length, each beside a DUMP line at half the strip gaps), which
           leave at the left end; the switch gates go down in poly, under the buses, to met1
           pins on the bottom edge.
  VDD      met1 plates and straps (the row pairs, the dummy rows' drains, the switch row's tap)
           fed from two met4 straps at the block's left and right edges.

Common centroid: map cell (r, c) and (15 - r, 15 - c) always belong to the same unit, so every
unit of an even number of cells has its centroid at the grid centre; each MSB unit takes four
cells in each of four columns (two symmetric column pairs, one outer, one inner, as far as the
counts allow), rows interleaved; the binary units and the spare fill the central 4 x 4.
IR drop in the source metal: a pair's VDD plate carries 32 sources (about 6 uA) across the grid
through 1.5 um of met1 at the sources' contacts alone (36 squares at 0.125 ohm/sq; the plate is
8 um), fed from both ends: under 5 uV between sources, under 0.01 % of a source's current at
gm/I of 14 /V; the met4 straps add a top-to-bottom gradient of about 20 uV, which the common
centroid cancels.

Run: python3 layout/array.py  (make layout).
"""
import sys
from pathlib import Path

import gdstk

from draw import LAYER, PIN, TEXT, Drawing, s, write

ROOT = Path(__file__).resolve().parent.parent
OUT_GDS = ROOT / "build" / "gds" / "dac8_array.gds"


# the netlist's units, from their generator
sys.path.insert(0, str(ROOT / "tools"))
from gen_netlists import M1_L, SPARE, SW_W, UNITS, cascode_w as casc_w  # noqa: E402


def sw_w(cells): return SW_W[cells]

# pitches (um)
ML = M1_L           # source length
CP = 3.0            # column pitch: a 1 um source and up to 7 met2 tracks at 0.42
PP = 2 * ML + 2.5   # pitch of a mirrored pair of rows: two sources (ML + 0.58 of diffusion
                    # each), the shared tap between their sources (0.41 and 0.27 to each),
                    # 0.39 between the drains of neighbouring pairs: 9.0 um
NCOL = NROW = 18    # with the dummy ring
TRK0, TRKP, TRKW = 0.23, 0.42, 0.28   # track k of a column at x + TRK0 + k * TRKP

CH0, CHP = -1.5, 0.7                 # channel track i at y = CH0 - i * CHP (met3, 0.4 wide)

cell = gdstk.Cell("dac8_array")
draw = Drawing(cell)
rect, sq = draw.rect, draw.sq


def label(layer, name, x, y, box=None):
    cell.add(gdstk.Label(name, (s(x), s(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
    if box:
        x0, y0, x1, y1 = box
        cell.add(gdstk.rectangle((s(x0), s(y0)), (s(x1), s(y1)), layer=PIN[layer][0], datatype=PIN[layer][1]))


def via_fill(layer, x0, y0, x1, y1, a, sp, enc):
    """An array of square cuts of side a, spacing sp, inside the box shrunk by enc."""
    x0, y0, x1, y1 = x0 + enc, y0 + enc, x1 - enc, y1 - enc
    nx = max(1, int((x1 - x0 + sp) // (a + sp)))
    ny = max(1, int((y1 - y0 + sp) // (a + sp)))
    ox = x0 + (x1 - x0 - (nx * a + (nx - 1) * sp)) / 2
    oy = y0 + (y1 - y0 - (ny * a + (ny - 1) * sp)) / 2
    for i in range(nx):
        for j in range(ny):
            rect(layer, ox + i * (a + sp), oy + j * (a + sp), ox + i * (a + sp) + a, oy + j * (a + sp) + a)


def stack_1_to_4(x0, y0, x1, y1):
    """met1 to met4 over a box (VDD feeds): via, met2, via2, met3, via3 arrays."""
    for layer in ("met2", "met3"):
        rect(layer, x0, y0, x1, y1)
    via_fill("via", x0, y0, x1, y1, 0.15, 0.17, 0.1)
    via_fill("via2", x0, y0, x1, y1, 0.2, 0.2, 0.1)
    via_fill("via3", x0, y0, x1, y1, 0.2, 0.2, 0.1)


# the common-centroid map
def unit_map():
    """m[r][c]: the unit of the source at map row r, column c (the grid without its dummies).
    The central 4 x 4 holds the binary units (8: 15, 4: 16, 2: 17, 1: 18) and the spare (19),
    each point-symmetric about the centre but the 1 and the spare, which are each other's image.
    MSB unit u takes column pairs (p, 15 - p) for both p of pairs[u]: four rows of each of
    those four columns, rows interleaved four (three beside the centre) apart."""
    m = [[None] * 16 for _ in range(16)]
    central = {(6, 6): 15, (9, 9): 15, (6, 9): 15, (9, 6): 15, (7, 6): 15, (8, 9): 15, (6, 8): 15,
               (9, 7): 15, (6, 7): 16, (9, 8): 16, (8, 6): 16, (7, 9): 16, (7, 7): 17, (8, 8): 17,
               (7, 8): 18, (8, 7): 19}
    for (r, c), u in central.items():
        m[r][c] = u
    pairs = [(0, 7)] * 3 + [(1, 6)] * 3 + [(2, 5)] * 4 + [(3, 4)] * 4 + [(0, 1)]
    slots = [[] for _ in range(8)]
    for u, (pa, pb) in enumerate(pairs):
        slots[pa].append(u)
        slots[pb].append(u)
    for p in range(8):
        if p < 6:
            rows = [[sl, sl + 4, sl + 8, sl + 12] for sl in range(4)]
        else:
            free = [0, 1, 2, 3, 4, 5, 10, 11, 12, 13, 14, 15]
            rows = [[free[i] for i in range(12) if i % 3 == sl] for sl in range(3)]
        assert len(slots[p]) == len(rows)
        for sl, u in enumerate(slots[p]):
            for r in rows[sl]:
                m[r][p] = u
                m[15 - r][15 - p] = u
    return m


def check_map(m):
    """Each unit has its cells, and each of two cells or more its centroid at the centre."""
    for u, cells in enumerate(UNITS):
        at = [(r, c) for r in range(16) for c in range(16) if m[r][c] == u]
        assert len(at) == cells, (u, len(at))
        cy = sum(r for r, _ in at) / cells
        cx = sum(c for _, c in at) / cells
        if cells >= 2:
            assert abs(cy - 7.5) < 1e-9 and abs(cx - 7.5) < 1e-9, (u, cx, cy)


# grid geometry
def colx(gc):
    return gc * CP


def row_y(gr):
    """(diff y0, diff y1, drain licon centre, source licon centre, gate y0, gate y1)."""
    k, b = divmod(gr, 2)
    yk = k * PP
    if b == 0:
        return yk, yk + ML + 0.58, yk + 0.145, yk + ML + 0.435, yk + 0.29, yk + ML + 0.29
    return (yk + ML + 1.53, yk + 2 * ML + 2.11, yk + 2 * ML + 1.965, yk + ML + 1.675,
            yk + ML + 1.82, yk + 2 * ML + 1.82)


def sd_contacts(x, yc, mcon=True):
    """Two licons across a 1 um source or drain, li over them, an mcon in the middle."""
    for cx in (x + 0.25, x + 0.75):
        sq("licon", cx, yc, 0.17)
    rect("li", x + 0.085, yc - 0.085, x + 0.915, yc + 0.085)
    if mcon:
        sq("mcon", x + 0.5, yc, 0.17)


def poly_head(x, yc, n=3, pitch=0.34):
    """n licons on poly in a column at x, centred on yc, with li, npc (poly drawn by the caller)."""
    ys = [yc + (i - (n - 1) / 2) * pitch for i in range(n)]
    for y in ys:
        sq("licon", x, y, 0.17)
    rect("li", x - 0.165, ys[0] - 0.085, x + 0.165, ys[-1] + 0.085)
    rect("npc", x - 0.185, ys[0] - 0.185, x + 0.185, ys[-1] + 0.185)
    return ys


def switch_plan():
    """The switch strips, left to right. Slot u holds half-strips A (CALA|SWA|NU|SWB|CALB) and
    B (DUMP|SWD|NU|SWO|OUT), B mirrored in odd slots and A in every other one, so that
    neighbours share an OUT, CALA or CALB region where their widths agree. Returns ([(x0, w, items)], {unit: centre x}), items being
    ("r", net, unit) regions 0.29 long and ("g", gate pin prefix, unit) gates 0.35 long."""
    halves = []
    for u, cells in enumerate(UNITS):
        A = [("r", "CALA", u), ("g", "SWA", u), ("r", "NU", u), ("g", "SWB", u), ("r", "CALB", u)]
        B = [("r", "DUMP", u), ("g", "SWD", u), ("r", "NU", u)] + \
            ([("g", "SWO", u), ("r", "OUT", u)] if u != SPARE else [])
        # the first pattern shares CALA and puts CALB beside a DUMP at the gaps, the second the
        # reverse: half the units each way, so that CALA and CALB see the same
        first = u < 6 or 15 <= u < 17
        a_even, a_odd = (A, A[::-1]) if first else (A[::-1], A)
        halves += [(sw_w(cells), a_even), (sw_w(cells), B)] if u % 2 == 0 else \
            [(sw_w(cells), B[::-1]), (sw_w(cells), a_odd)]
    strips = []
    for w, items in halves:
        if strips and strips[-1][1] == w and strips[-1][2][-1][1] == items[0][1] != "NU":
            strips[-1][2].extend(items[1:])
        else:
            strips.append([None, w, list(items)])
    x = 0.0
    nu = {u: [] for u in range(len(UNITS))}
    for st in strips:
        st[0] = x
        for kind, name, u in st[2]:
            if kind == "r" and name == "NU":
                nu[u].append(x + 0.145)
            x += 0.35 if kind == "g" else 0.29
        x += 0.32
    centre = {u: s(sum(v) / len(v)) for u, v in nu.items()}
    return [tuple(st) for st in strips], x - 0.32, centre


def main():
    m = unit_map()
    check_map(m)
    grid_top = row_y(NROW - 1)[1]

    # switch row's x extent, centred under the grid
    grid_w = colx(NCOL - 1) + 1.0
    strips, sr_w, centre = switch_plan()
    SX0 = s(grid_w / 2 - sr_w / 2)
    XL = min(SX0, -0.6) - 1.5            # inner edge of the left VDD met4 strap
    XR = max(SX0 + sr_w, grid_w + 0.6) + 1.5
    XL0, XR1 = XL - 2.5, XR + 2.5          # outer edges

    # the grid: sources, dummies, VBP, VDD bands
    tracks = {}          # (grid column, unit) -> x of its met2 track
    track_top = {}       # (grid column, unit) -> top y of that track
    for gc in range(1, NCOL - 1):
        units = sorted({m[r][gc - 1] for r in range(16)})
        assert len(units) <= 7, (gc, units)
        for k, u in enumerate(units):
            tracks[gc, u] = colx(gc) + TRK0 + k * TRKP

    vbp_x = colx(0) + 2.2
    for gr in range(NROW):
        dy0, dy1, dc, sc, gy0, gy1 = row_y(gr)
        dummy_row = gr in (0, NROW - 1)
        for gc in range(NCOL):
            x = colx(gc)
            dummy = dummy_row or gc in (0, NCOL - 1)
            rect("diff", x, dy0, x + 1.0, dy1)
            sd_contacts(x, sc)                       # source: mcon to the VDD strap
            sd_contacts(x, dc, mcon=(not dummy) or dummy_row)
            if not dummy:
                u = m[gr - 1][gc - 1]
                tx = tracks[gc, u]
                rect("met1", min(x + 0.355, tx - 0.16), dc - 0.13, max(x + 0.645, tx + 0.16), dc + 0.13)
                sq("via", tx, dc, 0.15)
                track_top[gc, u] = max(track_top.get((gc, u), -1e9), dc + 0.16)
        # dummy columns: own poly piece, contacted on the outer side; li ties gate, drain, source
        gmid = (gy0 + gy1) / 2
        for gc, side in ((0, -1), (NCOL - 1, 1)):
            x = colx(gc)
            hx = x - 0.42 if side < 0 else x + 1.42
            if not dummy_row or gc == 0:
                poly_head(hx, gmid, n=7)
                lx0, lx1 = hx - 0.165, hx + 0.165
                rect("li", lx0, min(dc, sc) - 0.085, lx1, max(dc, sc) + 0.085)
                for yc in (dc, sc):
                    rect("li", min(lx0, x + 0.5), yc - 0.085, max(lx1, x + 0.5), yc + 0.085)
            if not dummy_row:
                if side < 0:
                    rect("poly", x - 0.585, gy0, x + 1.13, gy1)
                else:
                    rect("poly", x - 0.13, gy0, x + 1.585, gy1)
        if dummy_row:
            rect("poly", colx(0) - 0.585, gy0, colx(NCOL - 1) + 1.13, gy1)
            # drains of a dummy row: a met1 strap on the outer side, to VDD
            if gr == 0:
                rect("met1", XL0, dc - 0.13 - 0.5, XR1, dc + 0.13)
                stack_1_to_4(XL0, dc - 0.63, XL, dc + 0.13)
                stack_1_to_4(XR, dc - 0.63, XR1, dc + 0.13)
            else:
                rect("met1", XL0, dc - 0.13, XR1, dc + 0.13 + 0.5)
                stack_1_to_4(XL0, dc - 0.13, XL, dc + 0.63)
                stack_1_to_4(XR, dc - 0.13, XR1, dc + 0.63)
        else:
            # the VBP bar and its contact in the left dummy column's gap
            rect("poly", vbp_x - 0.22, gy0, colx(NCOL - 2) + 1.13, gy1)
            poly_head(vbp_x, gmid, n=3)
            sq("mcon", vbp_x, gmid, 0.17)
            sq("met1", vbp_x, gmid, 0.32)
            sq("via", vbp_x, gmid, 0.15)
    # VBP line (met2), out at the top
    vbp_y0 = (row_y(1)[4] + row_y(1)[5]) / 2 - 0.2
    rect("met2", vbp_x - 0.15, vbp_y0, vbp_x + 0.15, grid_top + 1.0)
    label("met2", "VBP", vbp_x, grid_top + 0.8, (vbp_x - 0.15, grid_top + 0.6, vbp_x + 0.15, grid_top + 1.0))

    # VDD bands: n-tap strip, met1 strap over the sources and the tap
    XI0, XI1 = XL0, XR1          # implant and tap extent
    nsdm = []
    for k in range(NROW // 2):
        yk = k * PP
        rect("tap", XI0 + 0.125, yk + ML + 0.85, XI1 - 0.125, yk + ML + 1.26)
        nsdm.append((XI0, yk + ML + 0.725, XI1, yk + ML + 1.385))
        x = XI0 + 0.4
        while x < XI1 - 0.4:
            sq("licon", x, yk + ML + 1.055, 0.17)
            x += 0.6
        rect("li", XI0 + 0.235, yk + ML + 0.97, XI1 - 0.235, yk + ML + 1.14)
        x = XI0 + 0.4
        while x < XI1 - 0.4:
            sq("mcon", x, yk + ML + 1.055, 0.17)
            x += 0.9
        # the VDD strap is a plate over both rows' gates too, all but the drain bands and the
        # VBP contacts: it holds the sources and shields the VBP poly from the NS tracks above
        # (NS follows VBC, which follows OUT through the cascodes: review R6)
        rect("met1", XL0, yk + ML + 0.305, XR1, yk + ML + 1.805)
        for y0, y1 in ((yk + 0.555, yk + ML + 0.305), (yk + ML + 1.805, yk + 2 * ML + 1.555)):
            rect("met1", XL0, y0, vbp_x - 0.5, y1)
            rect("met1", vbp_x + 0.5, y0, XR1, y1)
        stack_1_to_4(XL0, yk + 0.75, XL, yk + 2 * ML + 1.35)
        stack_1_to_4(XR, yk + 0.75, XR1, yk + 2 * ML + 1.35)

    # the switch row
    ys_top = CH0 - (len(UNITS) - 1) * CHP - 1.0        # top of the switch row (tap strip)
    rect("tap", XI0 + 0.125, ys_top - 0.41, XI1 - 0.125, ys_top)
    nsdm.append((XI0, ys_top - 0.535, XI1, ys_top + 0.125))
    x = XI0 + 0.4
    while x < XI1 - 0.4:
        sq("licon", x, ys_top - 0.205, 0.17)
        x += 0.6
    rect("li", XI0 + 0.235, ys_top - 0.29, XI1 - 0.235, ys_top - 0.12)
    x = XI0 + 0.4
    while x < XI1 - 0.4:
        sq("mcon", x, ys_top - 0.205, 0.17)
        x += 0.9
    rect("met1", XL0, ys_top - 0.6, XR1, ys_top + 0.2)
    stack_1_to_4(XL0, ys_top - 0.6, XL, ys_top + 0.2)
    stack_1_to_4(XR, ys_top - 0.6, XR1, ys_top + 0.2)

    y_h = ys_top - 1.0                 # cascode gate heads, VBC bus
    dt = y_h - 0.35                    # top of every cascode's diffusion
    y_st = dt - 2.0 - 0.6              # top of the switch strips (below the tallest cascode finger)
    y_nu = y_st + 0.205                # NU joins, li
    bus = {"OUT": y_st - 1.15, "CALA": y_st - 2.2, "CALB": y_st - 3.25, "DUMP": y_st - 4.8}
    y_gh = bus["DUMP"] - 0.9           # switch gate heads
    y_bot = y_gh - 0.5                 # bottom edge, gate pins
    sx0, sx1 = SX0, SX0 + sr_w
    bus_x0, bus_x1 = sx0 - 0.6, sx1 + 0.2
    rect("met1", bus_x0, y_h - 0.15, bus_x1, y_h + 0.15)
    label("met1", "VBC", bus_x0 + 0.15, y_h, (bus_x0, y_h - 0.15, bus_x0 + 0.3, y_h + 0.15))
    for name, y in bus.items():
        rect("met2", bus_x0, y - 0.13, bus_x1, y + 0.13)
        label("met2", name, bus_x0 + 0.15, y, (bus_x0, y - 0.13, bus_x0 + 0.3, y + 0.13))

    # switch strips: regions (contacts) and gates, in the order of the plan
    nu_x = {u: [] for u in range(len(UNITS))}
    for x0, w, items in strips:
        a, b = SX0 + x0, SX0 + x0 + sum(0.35 if kind == "g" else 0.29 for kind, *_ in items)
        rect("diff", a, y_st - w, b, y_st)
        x = a
        yc = y_st - w / 2
        for kind, name, u in items:
            if kind == "r":
                cx = x + 0.145
                sq("licon", cx, yc, 0.17)
                rect("li", cx - 0.165, yc - 0.085, cx + 0.165, yc + 0.085)
                if name == "NU":          # up to the unit's li join
                    rect("li", cx - 0.085, yc, cx + 0.085, y_nu + 0.085)
                    nu_x[u].append(cx)
                else:                     # down to its bus
                    sq("mcon", cx, yc, 0.17)
                    rect("met1", cx - 0.13, bus[name] - 0.16, cx + 0.13, yc + 0.145)
                    sq("via", cx, bus[name], 0.15)
                x += 0.29
            else:
                gx = x + 0.175
                rect("poly", x, y_gh - 0.165, x + 0.35, y_st + 0.13)
                sq("licon", gx, y_gh, 0.17)
                rect("li", gx - 0.165, y_gh - 0.125, gx + 0.165, y_gh + 0.125)
                sq("mcon", gx, y_gh, 0.17)
                rect("met1", gx - 0.13, y_bot, gx + 0.13, y_gh + 0.145)
                pin = f"{name}{u}"
                label("met1", pin, gx, y_bot + 0.15, (gx - 0.13, y_bot, gx + 0.13, y_bot + 0.3))
                x += 0.35
    rect("npc", sx0 - 0.2, y_gh - 0.185, sx1 + 0.2, y_gh + 0.185)
    rect("lvtn", sx0 - 0.3, y_gh - 0.4, sx1 + 0.3, y_st + 0.3)

    drop = {}
    prev = -1e9
    for u, cells in enumerate(UNITS):
        # cascode M2: two fingers about a shared drain (NU) where W allows, else one
        w = casc_w(cells)
        nf = 2 if w >= 0.84 else 1
        wf = w / nf
        xc = SX0 + centre[u]                    # the unit's centre: its drain column
        c0 = xc - 1.435                         # NS | gate | NU (centred on xc) ...
        c1 = c0 + (2.87 if nf == 2 else 1.58)
        assert c0 - prev >= 0.27, (u, c0 - prev)
        prev = c1
        rect("diff", c0, dt - wf, c1, dt)
        gates = [c0 + 0.29] + ([c0 + 1.58] if nf == 2 else [])
        for g in gates:
            rect("poly", g, dt - wf - 0.13, g + 1.0, y_h + 0.165)
            sq("licon", g + 0.5, y_h, 0.17)
        for g in gates:           # a head each: no poly or li over the drain (NU) between them
            rect("li", g + 0.335, y_h - 0.085, g + 0.665, y_h + 0.085)
            rect("npc", g + 0.315, y_h - 0.185, g + 0.685, y_h + 0.185)
        sq("mcon", gates[0] + 0.5, y_h, 0.17)
        if nf == 2:
            sq("mcon", gates[-1] + 0.5, y_h, 0.17)
        n = max(1, int((wf - 0.12 + 0.17) // 0.34))
        cys = [dt - wf / 2 + (i - (n - 1) / 2) * 0.34 for i in range(n)]
        cols = [c0 + 0.145, xc] + ([c1 - 0.145] if nf == 2 else [])
        for cx in cols:
            # the drain (NU) takes its two lowest cuts only, so its li runs beside the gates for
            # 0.6 um, not the finger's width (NU couples to VBC, which the reference does not hold)
            ys = cys[:2] if cx == xc else cys
            for cy in ys:
                sq("licon", cx, cy, 0.17)
            rect("li", cx - 0.125, ys[0] - 0.165, cx + 0.125, ys[-1] + 0.165)
        # NU: the drain column down to the li join of the unit's two switch middles
        rect("li", xc - 0.085, y_nu - 0.085, xc + 0.085, cys[0])
        xs = nu_x[u] + [xc]
        rect("li", min(xs) - 0.085, y_nu - 0.085, max(xs) + 0.085, y_nu + 0.085)
        # NS: the source columns joined in met1; the met4 drop lands on the left one
        ny = cys[-1]
        ns_cols = [cols[0]] + ([cols[2]] if nf == 2 else [])
        for cx in ns_cols:
            sq("mcon", cx, ny, 0.17)
        rect("met1", ns_cols[0] - 0.16, ny - 0.16, ns_cols[-1] + 0.16, ny + 0.16)
        nx = ns_cols[0]
        sq("via", nx, ny, 0.15)
        sq("met2", nx, ny, 0.37)
        sq("via2", nx, ny, 0.2)
        sq("met3", nx, ny, 0.5)
        sq("via3", nx, ny, 0.2)
        drop[u] = (nx, ny)

    # the channel: column tracks (met2) down to one met3 track a unit, met4 drops
    for u in range(len(UNITS)):
        yu = CH0 - u * CHP
        xs = [tx for (gc, uu), tx in tracks.items() if uu == u]
        for (gc, uu), tx in tracks.items():
            if uu == u:
                rect("met2", tx - TRKW / 2, yu - 0.185, tx + TRKW / 2, track_top[gc, u])
                sq("via2", tx, yu, 0.2)
        nx, ny = drop[u]
        rect("met3", min(xs + [nx]) - 0.2, yu - 0.2, max(xs + [nx]) + 0.2, yu + 0.2)
        sq("via3", nx, yu, 0.2)
        rect("met4", nx - 0.2, ny - 0.2, nx + 0.2, yu + 0.2)

    # VDD met4 straps, wells and implants
    top = grid_top + 0.63
    rect("met4", XL0, y_bot, XL, top)
    rect("met4", XR, y_bot, XR1, top)
    label("met4", "VDD", (XL0 + XL) / 2, top - 0.5, (XL0, top - 1.0, XL, top))
    rect("nwell", XI0 - 0.3, y_gh - 0.6, XI1 + 0.3, grid_top + 1.0)
    box = gdstk.rectangle((s(XI0), s(y_gh - 0.4)), (s(XI1), s(grid_top + 0.63)))
    holes = [gdstk.rectangle((s(a), s(b)), (s(c), s(d))) for a, b, c, d in nsdm]
    for p in gdstk.boolean(box, holes, "not", layer=LAYER["psdm"][0], datatype=LAYER["psdm"][1]):
        cell.add(p)
    for a, b, c, d in nsdm:
        rect("nsdm", a, b, c, d)

    write(cell, OUT_GDS, ROOT)


if __name__ == "__main__":
    sys.exit(main())
