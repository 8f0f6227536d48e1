#!/usr/bin/env python3
"""Post script of the `subdac` bench (review R3): from subdac.txt in $SIGNOFF_DIR.
Row 0: one LSB cell on CALB, sub-DAC code 0; rows 1..17: codes -8..+8 eighths.
s(code) = 8 (V(CALB) - V(CALA)) / V_LSB, V_LSB = the LSB cell's step on CALB; step error =
s(k+1) - s(k) - 1 in eighths, printed in LSB. Headroom: the least V_SD of a cell's source device
over every state; conduction: the least cascode source-drain drop... as its drain node
voltage above the largest load node, which stays positive while each cell conducts."""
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
print(f"subdac_lsb_mv = {v_lsb * 1e3:.4f}")
print(f"subdac_step_err_lsb = {np.max(np.abs(steps - 1)) / 8:.5f}")
print(f"subdac_monotonic = {int(np.all(steps > 0))}")
print(f"subdac_full_lsb = {s[-1] / 8:.4f}")
print(f"subdac_vsd_min_v = {np.min(vdd[1:, None] - n1[1:]):.4f}")
print(f"subdac_drain_margin_v = {np.min(ns[1:] - np.maximum(np.maximum(cala[1:], calb[1:]), dump[1:])[:, None]):.4f}")
