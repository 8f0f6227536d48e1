#!/usr/bin/env python3
"""Post script of the `subdac` bench (review R3): from subdac.txt in $SIGNOFF_DIR.
Row 0: one LSB cell on CALB, sub-DAC code 0; rows 1..17: codes -8..+8 eighths.
s(code) = 8 (V(CALB) - V(CALA)) / V_LSB, V_LSB the LSB cell's step on CALB; the step error of
each code step is s(k+1) - s(k) - 1 eighths, printed in LSB. Headroom: the least V_SD of a
cell's source stack over every state. Conduction: each cell's drain node stays above the node
its switch sends it to (CALA, CALB or DUMP, as the code decodes), in every state. Saturation
(review R19): V_SD - V_DSsat of the drain-end device of each cell's source stack and of its
cascode stack (a stack saturates when its drain-end device does), the least over every cell
in every one of the 17 states."""
import os
from pathlib import Path

import numpy as np

rows = np.loadtxt(Path(os.environ.get("SIGNOFF_DIR", ".")) / "subdac.txt", ndmin=2)[:, 1::2]
if rows.shape != (18, 32):
    raise SystemExit(f"subdac: {rows.shape[0]} operating points of {rows.shape[1]} values, not 18 of 32")
cala, calb, dump, vdd = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]
n1, ns = rows[:, 4:12:2], rows[:, 5:12:2]
# drain-end source nodes and V_DSsat of cells 0, 1, 2 and both strings of 3: sources, cascodes
src_top, casc_top = rows[:, 12:17], rows[:, 17:22]
src_sat, casc_sat = np.abs(rows[:, 22:27]), np.abs(rows[:, 27:32])
cell_of = [0, 1, 2, 3, 3]
zero = 1 + 8
v_lsb = calb[0] - calb[zero]
s = 8 * (calb[1:] - cala[1:]) / v_lsb
steps = np.diff(s)
margin = []
for k, code in enumerate(range(-8, 9)):
    for c in range(4):
        on = (abs(code) >> c) & 1
        target = (calb if code > 0 else cala)[k + 1] if on else dump[k + 1]
        margin.append(ns[k + 1, c] - target)
print(f"subdac_lsb_mv = {v_lsb * 1e3:.4f}")
print(f"subdac_step_err_lsb = {np.max(np.abs(steps - 1)) / 8:.5f}")
print(f"subdac_monotonic = {int(np.all(steps > 0))}")
print(f"subdac_full_lsb = {s[-1] / 8:.4f}")
print(f"subdac_vsd_min_v = {np.min(vdd[1:, None] - n1[1:]):.4f}")
print(f"subdac_drain_margin_v = {min(margin):.4f}")

states = slice(1, 18)
src_margin = src_top[states] - n1[states][:, cell_of] - src_sat[states]
casc_margin = casc_top[states] - ns[states][:, cell_of] - casc_sat[states]
if not np.all(np.isfinite(src_margin)) or not np.all(np.isfinite(casc_margin)):
    raise SystemExit("subdac: a saturation figure is missing")
print(f"subdac_src_sat_margin_v = {np.min(src_margin):.4f}")
print(f"subdac_casc_sat_margin_v = {np.min(casc_margin):.4f}")
print(f"subdac_sat_margin_v = {min(np.min(src_margin), np.min(casc_margin)):.4f}")
