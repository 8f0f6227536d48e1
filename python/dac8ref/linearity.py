"""Endpoint INL and DNL of a DAC transfer curve.

With V[c] the output at code c = 0 .. N-1 (N = 256 for dac8):

    LSB    = (V[N-1] - V[0]) / (N - 1)
    INL[c] = (V[c] - V[0]) / LSB - c
    DNL[c] = (V[c] - V[c-1]) / LSB - 1        for c >= 1, and DNL[0] = 0 (no step below 0)

A sweep that is not a whole transfer curve (too few or too many values, a non-finite value,
a full scale that is zero or negative) raises ValueError: it never yields a number.
"""

import numpy as np

CODES = 256


def inl_dnl(volts, codes=CODES):
    """INL and DNL in LSB from the output voltages by code, endpoint fit.

    Returns a dict: "inl" and "dnl" (arrays of `codes` values), "inl_max" and "dnl_max"
    (their largest magnitudes) and "lsb" (volts).
    """
    v = np.asarray(volts, dtype=float).reshape(-1)
    if v.size != codes:
        raise ValueError(
            f"truncated or padded sweep: {v.size} output values, expected one for each of the {codes} codes")
    bad = np.flatnonzero(~np.isfinite(v))
    if bad.size:
        raise ValueError(f"sweep has non-finite output values at codes {bad[:8].tolist()}")
    lsb = (v[-1] - v[0]) / (codes - 1)
    if not lsb > 0:
        raise ValueError(f"full scale V[{codes - 1}] - V[0] = {v[-1] - v[0]:.6g} V is not positive")
    inl = (v - v[0]) / lsb - np.arange(codes)
    dnl = np.zeros(codes)
    dnl[1:] = np.diff(v) / lsb - 1.0
    return {
        "inl": inl,
        "dnl": dnl,
        "inl_max": float(np.max(np.abs(inl))),
        "dnl_max": float(np.max(np.abs(dnl))),
        "lsb": float(lsb),
    }
