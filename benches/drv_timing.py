#!/usr/bin/env python3
"""Post script of drv_timing: reads drv.txt (written by benches/drv_timing.sp in
$SIGNOFF_DIR) and prints the driver row's timing figures as `name = number`.

Rising clock edges at 100 .. 700 ns, falling edges 50 ns later. The bits each unit and
sub-DAC cell should show are decoded here from the latch inputs as they stand 40 ns after
each rising edge (the latch closes at the falling edge), so the check follows the deck.
"""
import os
import sys
from pathlib import Path

import numpy as np

PERIOD, HIGH = 100e-9, 50e-9
EDGES = [k * PERIOD for k in range(1, 8)]
UNITS = [0, 1, 2, 19]
CELLS = [0, 3]


def expected_unit(u, cal, side):
    """Names of the line that is low for a unit, by the architecture's route code."""
    if cal == 0:
        return f"SWO{u}" if (side == 1 and u != 19) else f"SWD{u}"
    return f"SWB{u}" if side == 1 else f"SWA{u}"


def expected_cell(c, m, sign):
    if m == 0:
        return f"SSD{c}"
    return f"SSB{c}" if sign == 1 else f"SSA{c}"


def crossings(t, v, level, t0, t1):
    """Times in [t0, t1] where v crosses level (linear interpolation), with direction."""
    i = np.where((t >= t0) & (t <= t1))[0]
    out = []
    for a, b in zip(i[:-1], i[1:]):
        if (v[a] - level) * (v[b] - level) < 0:
            tc = t[a] + (level - v[a]) * (t[b] - t[a]) / (v[b] - v[a])
            out.append((tc, "rise" if v[b] > v[a] else "fall"))
    return out


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = folder / "drv.txt"
    with open(data) as f:
        names = f.readline().split()
    d = np.loadtxt(data, skiprows=1)
    col = {n.lower(): d[:, k] for k, n in enumerate(names)}
    t = col["time"]
    vdd = float(np.median(col["v(vdd)"]))
    half = vdd / 2
    v = lambda n: col[f"v({n.lower()})"]
    at = lambda n, tt: float(np.interp(tt, t, v(n)))
    bit = lambda n, tt: int(at(n, tt) > half)

    groups = {}
    for u in UNITS:
        groups[f"u{u}"] = [f"SW{x}{u}" for x in "ODAB" if not (u == 19 and x == "O")]
    for c in CELLS:
        groups[f"c{c}"] = [f"SS{x}{c}" for x in "ABD"]

    def low_line(g, tt):
        if g.startswith("u"):
            u = int(g[1:])
            return expected_unit(u, bit(f"R{2*u+1}", tt), bit(f"R{2*u}", tt))
        c = int(g[1:])
        return expected_cell(c, bit(f"S{c}", tt), bit("S4", tt))

    errors, moves, skews, overlaps, leaks, glitches, alloff = 0, [], [], [], [], 0, 0.0
    for e in EDGES:
        settled = e + 0.45 * PERIOD
        falls, rises = [], []
        for g, lines in groups.items():
            before, want = low_line(g, e - 0.6 * PERIOD), low_line(g, e + 0.4 * PERIOD)
            for ln in lines:
                lvl = at(ln, settled)
                if (ln == want and lvl > 0.1 * vdd) or (ln != want and lvl < 0.9 * vdd):
                    errors += 1
            cross = {ln: crossings(t, v(ln), half, e, e + HIGH) for ln in lines}
            for ln, cs in cross.items():
                moves += [tc - e for tc, _ in cs]
                glitches += len(cs) > 1
            # never all off: time in the high phase with every line above VDD/2
            i = np.where((t >= e) & (t <= e + HIGH))[0]
            top = np.min(np.vstack([v(ln)[i] for ln in lines]), axis=0) > half
            alloff += float(np.sum(np.diff(t[i])[top[:-1] & top[1:]]))
            if want == before:
                if any(cross.values()) and not all(len(cs) % 2 == 0 for cs in cross.values()):
                    errors += 1
                continue
            t_on = [tc for tc, k in cross[want] if k == "fall"]
            t_off = [tc for tc, k in cross[before] if k == "rise"]
            if not t_on or not t_off:
                errors += 1
                continue
            overlaps.append(t_off[-1] - t_on[-1])
            falls.append(t_on[-1])
            rises.append(t_off[-1])
        if len(falls) > 1:
            skews.append(max(falls) - min(falls))
        if len(rises) > 1:
            skews.append(max(rises) - min(rises))
        # nothing may move while CLK is low: from 2 ns after the falling edge to the next
        # rising edge
        lo0, lo1 = e + HIGH + 2e-9, e + PERIOD - 0.3e-9
        i = np.where((t >= lo0) & (t <= lo1))[0]
        for lines in groups.values():
            for ln in lines:
                w = v(ln)[i]
                leaks.append(float(np.max(np.abs(w - w[0]))))

    print(f"move_ns = {max(moves) * 1e9:.4g}")
    print(f"skew_ns = {max(skews) * 1e9:.4g}")
    print(f"overlap_ns = {min(overlaps) * 1e9:.4g}")
    print(f"leak_v = {max(leaks):.4g}")
    print(f"alloff_ns = {alloff * 1e9:.4g}")
    print(f"glitches = {glitches}")
    print(f"errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
