#!/usr/bin/env python3
"""Post script of the `settle` bench: from settle.txt (time, V_OUT) in $SIGNOFF_DIR, the time
from each update clock edge to the last exit from +-0.5 LSB of the final value.
1 LSB = (V_OUT settled at code 255 - V_OUT settled at code 0) / 255, from the same run."""
import os
import sys
from pathlib import Path

import numpy as np

from out_settle import settle_time

EDGE_UP, EDGE_DOWN, END = 1.025e-6, 2.025e-6, 3.02e-6   # rising clock edges that update
data = np.loadtxt(Path(os.environ.get("SIGNOFF_DIR", ".")) / "settle.txt")
t, v = data[:, 0], data[:, 1]
v_low = np.interp(EDGE_UP - 5e-9, t, v)
v_high = np.interp(EDGE_DOWN - 5e-9, t, v)
v_end = np.interp(END, t, v)
lsb = (v_high - v_low) / 255
if not lsb > 0:
    sys.exit(f"settle: no full-scale step (V(255) - V(0) = {v_high - v_low:g} V)")



print(f"t_settle_ns = {settle_time(t, v, EDGE_UP, EDGE_DOWN, v_high, lsb, 'settle'):.2f}")
print(f"t_settle_ns = {settle_time(t, v, EDGE_DOWN, END, v_end, lsb, 'settle'):.2f}")
print(f"fs_v = {v_high - v_low:.5f}")
