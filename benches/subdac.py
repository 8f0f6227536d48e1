#!/usr/bin/env python3
"""Post script of the `subdac` bench (review R3): from subdac.txt in $SIGNOFF_DIR.
Row 0: one LSB cell on CALB, sub-DAC code 0; rows 1..17: codes -8..+8 eighths.
s(code) = 8 (V(CALB) - V(CALA)) / V_LSB, V_LSB the LSB cell's step on CALB; the step error of
each code step is s(k+1) - s(k) - 1 eighths, printed in LSB. Headroom: the least V_SD of a
cell's source stack over every state. Conduction: each cell's drain node stays above the node
its switch sends it to (CALA, CALB or DUMP, as the code decodes), in every state."""
import os
from pathlib import Path

import numpy as np

rows = np.loadtxt(Path(os.environ.get("SIGNOFF_DIR", ".")) / "subdac.txt", ndmin=2)[:, 1::2]
if rows.shape[0] != 18:
    raise SystemExit(f"subdac: {rows.shape[0]} operating points, not 18")
cala, calb, dump, vdd = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]
n1, ns = rows[:, 4::2], rows[:, 5::2]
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
