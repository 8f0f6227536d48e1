"""Calibration reference of dac8, step for step as rtl/dac8_logic.sv.

Measurement of MSB unit k (15 units of 16 LSB), against the reference R = binary units
8 + 4 + 2 + 1 plus the spare (16 LSB nominal), with the sub-DAC value s in eighths of an
LSB, s > 0 on CALB, s < 0 on CALA. The comparator gives cmp_out = 1 when V(CALA) > V(CALB),
and the SAR then moves s up.

    configuration 1: k on CALA, R on CALB  ->  s1* = 8 (e_k - e_R + offset)
    configuration 2: k on CALB, R on CALA  ->  s2* = 8 (e_R - e_k + offset)

(e in LSB, offset in LSB_cal, equal loads.) The SAR returns s = clamp(ceil(s*), -8, 8), the
least trial value at which cmp_out is 0. Then

    d_k = s1 - s2                     unit error against R in sixteenths of an LSB
    D_k = 15 d_k - sum(d)             mean removed, times 15 (no divider)
    order: from the units left, append the j that keeps |S + D_j| smallest, S the running
           sum; ties go to the lowest index.  rank(j) = position of j in the order.

The decoder turns MSB unit j on when rank(j) < code[7:4].

SAR: six decisions, trial x_0 = 0. After decision i = 0..4 the trial moves by
+-SAR_STEPS[i] (+ when cmp_out = 1), clamped to -8..8; decision 5 at x_5 gives s = x_5 + 1
when cmp_out = 1, else x_5 (clamped). The second step of 2 is the redundant one: a wrong
decision 0 or 1 made less than 3 eighths from its threshold, or a wrong decision 2 or 3
made less than 1 eighth from it, still ends on the right s (tests/test_order.py proves it
exhaustively).
"""

import math

import numpy as np

from .linearity import inl_dnl

MSB_UNITS = 15                 # thermometer units of 16 LSB
BINARY_LSB = (8, 4, 2, 1)      # units 15..18, driven by code[3], code[2], code[1], code[0]
UNIT_LSB = 16
S_MAX = 8                      # sub-DAC range -8..+8 eighths of an LSB
SAR_STEPS = (4, 2, 2, 1, 1)    # trial moves after decisions 0..4
SAR_DECISIONS = len(SAR_STEPS) + 1


def _clamp(x):
    return max(-S_MAX, min(S_MAX, x))


def sar_search(decide, flip=None):
    """Run the SAR as the RTL does.

    decide(t) -> bool is cmp_out with the sub-DAC at trial t (eighths, -8..8).
    flip(i, t) -> bool, if given, inverts decision i made at trial t (a wrong decision).
    Returns (s, trials): the result and the six trial values.
    """
    x = 0
    trials = []
    for i in range(SAR_DECISIONS):
        trials.append(x)
        up = bool(decide(x))
        if flip is not None and flip(i, x):
            up = not up
        if i < len(SAR_STEPS):
            x = _clamp(x + SAR_STEPS[i] if up else x - SAR_STEPS[i])
        else:
            x = _clamp(x + 1 if up else x)
    return x, trials


def sar_round(s_star):
    """What the SAR returns for an ideal comparator with threshold s_star (cmp_out = s_star > t)."""
    return _clamp(math.ceil(s_star))


def sub_value(sign, magnitude):
    """The signed sub-DAC value in eighths from the logic's sub[4] (sign, 1 = CALB) and
    sub[3:0] (magnitude 0..8): the inverse of the RTL's encoding."""
    if not 0 <= magnitude <= S_MAX:
        raise ValueError(f"sub-DAC magnitude {magnitude} outside 0..{S_MAX}")
    return magnitude if sign else -magnitude


def ideal_d(err, offset=0.0):
    """d = s1 - s2 (sixteenths of an LSB) of a correct SAR before its rounding, with the
    sub-DAC's clamp: s1* = 8 (err + offset'), s2* = 8 (-err + offset'), each held to -8..8.

    err: unit error against the reference (binary units plus spare), LSB; offset: the
    comparator's and loads' common part of s1* and s2*, in eighths. Where neither clamps,
    d = 16 err; a unit more than about 1 LSB off returns the clamped value, as the chip does.
    """
    err = np.asarray(err, dtype=float)
    return np.clip(8 * err + offset, -S_MAX, S_MAX) - np.clip(-8 * err + offset, -S_MAX, S_MAX)


def mean_removed(d):
    """D_k = N d_k - sum(d), integers (N = number of units, 15 for dac8)."""
    d = [int(v) for v in d]
    total = sum(d)
    return [len(d) * v - total for v in d]


def greedy_order(d):
    """The order of the RTL from the integer unit errors d (sixteenths of an LSB).

    Returns (order, rank): order[p] = unit at position p, rank[j] = position of unit j.
    """
    big = mean_removed(d)
    left = list(range(len(big)))
    running = 0
    order = []
    while left:
        j = min(left, key=lambda u: (abs(running + big[u]), u))
        order.append(j)
        left.remove(j)
        running += big[j]
    rank = [0] * len(order)
    for position, unit in enumerate(order):
        rank[unit] = position
    return order, rank


def measure(msb_err, ref_err=0.0, offset=0.0, load_mismatch=0.0, noise=0.0, rng=None):
    """s1 and s2 that the SAR finds for each MSB unit.

    msb_err: error of each MSB unit against 16 LSB, in LSB.
    ref_err: error of the reference (binary units plus spare) against 16 LSB, in LSB.
    offset: comparator input offset in LSB_cal (1 LSB of current on a CAL load); positive
        makes cmp_out = 1 more likely.
    load_mismatch: (R_A - R_B) / R, loads R (1 +- load_mismatch / 2).
    noise: comparator input noise, rms in LSB_cal, one draw per decision from rng.
    Returns two integer arrays (s1, s2), eighths of an LSB, clipped at +-8.
    """
    if noise and rng is None:
        raise ValueError("comparator noise needs a numpy Generator (rng)")
    r_a = 1.0 + load_mismatch / 2
    r_b = 1.0 - load_mismatch / 2
    ref = UNIT_LSB + float(ref_err)

    def comparator(on_a, on_b):
        def decide(t):
            a = on_a + (-t / 8 if t < 0 else 0.0)
            b = on_b + (t / 8 if t > 0 else 0.0)
            v = a * r_a - b * r_b + offset
            if noise:
                v += rng.normal(0.0, noise)
            return v > 0
        return decide

    s1, s2 = [], []
    for e in np.asarray(msb_err, dtype=float).reshape(-1):
        unit = UNIT_LSB + e
        s1.append(sar_search(comparator(unit, ref))[0])
        s2.append(sar_search(comparator(ref, unit))[0])
    return np.array(s1, dtype=int), np.array(s2, dtype=int)


def calibrate(msb_err, ref_err=0.0, offset=0.0, load_mismatch=0.0, noise=0.0, rng=None):
    """The whole calibration: s1, s2, d, D, order and rank as the RTL finds them."""
    s1, s2 = measure(msb_err, ref_err, offset, load_mismatch, noise, rng)
    d = [int(a - b) for a, b in zip(s1, s2)]
    order, rank = greedy_order(d)
    return {"s1": s1, "s2": s2, "d": d, "D": mean_removed(d), "order": order, "rank": rank}


def output_levels(msb, binary, order):
    """Output by code (in the units of the currents): MSB units in the given order
    (the first code[7:4] of them on), binary units 8, 4, 2, 1 from code[3..0]."""
    msb = np.asarray(msb, dtype=float).reshape(-1)
    binary = np.asarray(binary, dtype=float).reshape(-1)
    if sorted(order) != list(range(msb.size)):
        raise ValueError(f"order {list(order)} is not a permutation of the {msb.size} MSB units")
    if binary.size != len(BINARY_LSB):
        raise ValueError(f"{binary.size} binary unit currents, expected {len(BINARY_LSB)}")
    thermo = np.concatenate([[0.0], np.cumsum(msb[list(order)])])
    codes = np.arange(16 * (msb.size + 1))
    bits = (codes[:, None] >> np.arange(len(BINARY_LSB) - 1, -1, -1)[None, :]) & 1
    return thermo[codes >> 4] + bits @ binary


def order_inl(msb, binary, order):
    """Endpoint INL and DNL (dict of linearity.inl_dnl) of unit currents in a given order."""
    levels = output_levels(msb, binary, order)
    return inl_dnl(levels, codes=levels.size)
