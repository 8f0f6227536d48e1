#!/usr/bin/env python3
"""Post script of drv_timing: reads drv.txt (written by benches/drv_timing.sp in
$SIGNOFF_DIR) and prints the driver row's timing figures as `name = number`.

Rising clock edges at 100 .. 700 ns, falling edges 50 ns later. The bits each unit and
sub-DAC cell should show are decoded here from the latch inputs as they stand 40 ns after
each rising edge (the latch closes at the falling edge), so the check follows the deck.
From 800 ns on (MUTE, then PD) the lines are checked against a latch model driven by the
saved CLK, PD and inputs, every 2 ns except from 8 ns before to 1 ns after any input edge.
"""
import os
import sys
from pathlib import Path

import numpy as np

PERIOD, HIGH = 100e-9, 50e-9
EDGES = [k * PERIOD for k in range(1, 8)]
UNITS = [0, 1, 2, 3, 4, 19]
CELLS = [0, 3]
MUTE_SPAN = (800e-9, 1360e-9)
PD_SPAN = (1360e-9, 1950e-9)
# low phases of the PD stretch with PD low throughout, the inputs moving in the second
PD_LOW_PHASES = [(1652e-9, 1699.7e-9), (1852.5e-9, 1899.7e-9)]
QUIET_AFTER = 8e-9


def expected_unit(u, cal, side, mute=0):
    """Names of the line that is low for a unit, by the architecture's route code; in mute
    an OUT route goes to DUMP."""
    if cal == 0:
        return f"SWO{u}" if (side == 1 and u != 19 and not mute) else f"SWD{u}"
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

    # every group, whole run: never all off
    for lines in groups.values():
        top = np.min(np.vstack([v(ln) for ln in lines]), axis=0) > half
        alloff += float(np.sum(np.diff(t)[top[:-1] & top[1:]]))

    # latch model: transparent while CLK or PD is high, else the value at the last
    # transparent sample
    transparent = (v("clk") > half) | (v("pd") > half)
    last = np.where(transparent, np.arange(len(t)), 0)
    last = np.maximum.accumulate(last)
    inputs = [f"R{2 * u + k}" for u in UNITS for k in (0, 1)] + [f"S{c}" for c in CELLS] + ["S4"]
    latched = {n: (v(n) > half)[last].astype(int) for n in inputs}
    muted = (v("mute") > half).astype(int)

    def model_line(g, k):
        if g.startswith("u"):
            u = int(g[1:])
            return expected_unit(u, latched[f"R{2 * u + 1}"][k], latched[f"R{2 * u}"][k], muted[k])
        c = int(g[1:])
        return expected_cell(c, latched[f"S{c}"][k], latched["S4"][k])

    events = []
    for n in inputs + ["clk", "pd", "mute"]:
        events += [tc for tc, _ in crossings(t, v(n), half, MUTE_SPAN[0] - QUIET_AFTER, t[-1])]
    events = np.array(sorted(events))
    span_errors = {"mute": 0, "pd": 0}
    for tt in np.arange(MUTE_SPAN[0], t[-1], 2e-9):
        # the model reads the sample at or before the instant: skip instants just
        # before an edge as well as those after one
        near = events[(events <= tt + 1e-9) & (events > tt - QUIET_AFTER)]
        if len(near):
            continue
        k = int(np.searchsorted(t, tt, side="right")) - 1
        name = "mute" if tt < MUTE_SPAN[1] else "pd"
        for g, lines in groups.items():
            want = model_line(g, k)
            for ln in lines:
                lvl = at(ln, tt)
                if (ln == want and lvl > 0.1 * vdd) or (ln != want and lvl < 0.9 * vdd):
                    span_errors[name] += 1

    # MUTE edges: units on OUT move OUT <-> DUMP, make before break; every other line
    # stays where it is unless its own route changed at that edge
    mute_delays, mute_overlaps = [], []
    for tm, way in crossings(t, v("mute"), half, *MUTE_SPAN):
        k0 = int(np.searchsorted(t, tm - 3e-9))
        k1 = int(np.searchsorted(t, tm + 10e-9))
        for g, lines in groups.items():
            if g.startswith("u"):
                u = int(g[1:])
                cal = [latched[f"R{2 * u + 1}"][k] for k in (k0, k1)]
                side = [latched[f"R{2 * u}"][k] for k in (k0, k1)]
                route_moved = cal[0] != cal[1] or side[0] != side[1]
                on_out = not route_moved and cal[0] == 0 and side[0] == 1 and u != 19
            else:
                c = int(g[1:])
                route_moved = any(latched[n][k0] != latched[n][k1] for n in (f"S{c}", "S4"))
                on_out = False
            if route_moved:
                continue
            cross = {ln: crossings(t, v(ln), half, tm - 2e-9, tm + 10e-9) for ln in lines}
            if not on_out:
                span_errors["mute"] += sum(len(cs) for cs in cross.values())
                continue
            new, old = (f"SWD{u}", f"SWO{u}") if way == "rise" else (f"SWO{u}", f"SWD{u}")
            t_on = [tc for tc, d in cross[new] if d == "fall"]
            t_off = [tc for tc, d in cross[old] if d == "rise"]
            if len(t_on) != 1 or len(t_off) != 1 or len(cross[new]) + len(cross[old]) != 2:
                span_errors["mute"] += 1
                continue
            mute_overlaps.append(t_off[0] - t_on[0])
            mute_delays.append(max(t_on[0], t_off[0]) - tm)
    overlaps += mute_overlaps

    # nothing moves while CLK and PD are low, the inputs moving or not
    for lo0, lo1 in PD_LOW_PHASES:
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
    print(f"mute_errors = {span_errors['mute']}")
    print(f"mute_delay_ns = {max(mute_delays) * 1e9:.4g}")
    print(f"mute_overlap_ns = {min(mute_overlaps) * 1e9:.4g}")
    print(f"pd_errors = {span_errors['pd']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
