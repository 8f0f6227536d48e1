#!/usr/bin/env python3
"""Post script of the `mute` bench: from mute.txt (time, V_OUT, MUTE at the pin) in
$SIGNOFF_DIR, the time from each MUTE edge at the pin to the last exit from +-0.5 LSB of
the final level (0 V muted, the code's level released), and the largest overshoot past
the level each edge settles to. 1 LSB = (V_OUT at code 255 - V_OUT muted) / 255, from the
same run."""
import os
import sys
from pathlib import Path

import numpy as np

from out_settle import settle_time

data = np.loadtxt(Path(os.environ.get("SIGNOFF_DIR", ".")) / "mute.txt")
t, v, pin = data[:, 0], data[:, 1], data[:, 2]
half = 0.5 * np.max(pin)
rising = np.nonzero((pin[:-1] < half) & (pin[1:] >= half))[0]
falling = np.nonzero((pin[:-1] >= half) & (pin[1:] < half))[0]
if len(rising) != 1 or len(falling) != 1:
    sys.exit(f"mute: {len(rising)} rising and {len(falling)} falling MUTE edges, 1 each expected")


def crossing(i):
    return t[i] + (half - pin[i]) * (t[i + 1] - t[i]) / (pin[i + 1] - pin[i])


t_on, t_off, t_end = crossing(rising[0]), crossing(falling[0]), t[-1]
v_code = np.interp(t_on - 5e-9, t, v)
v_muted = np.interp(t_off - 5e-9, t, v)
v_end = v[-1]
lsb = (v_code - v_muted) / 255
if not lsb > 0:
    sys.exit(f"mute: OUT did not fall on MUTE (code {v_code:g} V, muted {v_muted:g} V)")



down = (t > t_on) & (t <= t_off)
up = t > t_off
overshoot = max(np.max(v_muted - v[down]), np.max(v[up] - v_end), 0.0) / lsb

print(f"t_mute_on_ns = {settle_time(t, v, t_on, t_off, 0.0, lsb, 'mute'):.2f}")
print(f"t_mute_off_ns = {settle_time(t, v, t_off, t_end, v_code, lsb, 'mute'):.2f}")
print(f"overshoot_lsb = {overshoot:.4f}")
print(f"muted_lsb = {v_muted / lsb:.4f}")
print(f"release_error_lsb = {(v_end - v_code) / lsb:.4f}")
print(f"fs_v = {v_code - v_muted:.5f}")
