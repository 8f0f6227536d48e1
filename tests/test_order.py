"""The calibration reference: SAR, swap averaging, mean removal and greedy order."""

import math
from fractions import Fraction

import numpy as np
import pytest

from dac8ref.cli import main
from dac8ref.order import (MSB_UNITS, SAR_STEPS, calibrate, greedy_order, ideal_d, mean_removed,
                           measure, order_inl, output_levels, sar_round, sar_search, sub_value)

# Every threshold class of the SAR: it only compares with integer trials, so one point
# inside each interval (n - 1, n] and the integer n itself cover every s*.
THRESHOLDS = [Fraction(n, 1) for n in range(-12, 13)] + [Fraction(2 * n - 1, 2) for n in range(-11, 13)]
FINE = [Fraction(k, 32) for k in range(-11 * 32, 11 * 32 + 1)]


def ideal(s_star):
    return lambda t: s_star > t


# SAR
def test_sar_has_six_decisions():
    assert len(SAR_STEPS) + 1 == 6
    _, trials = sar_search(ideal(Fraction(3, 2)))
    assert len(trials) == 6 and trials[0] == 0


@pytest.mark.parametrize("s_star", THRESHOLDS + FINE[::7])
def test_sar_finds_every_threshold_within_one_eighth(s_star):
    s, trials = sar_search(ideal(s_star))
    assert s == sar_round(s_star) == max(-8, min(8, math.ceil(s_star)))
    assert all(-8 <= t <= 8 for t in trials)
    if -8 < s_star <= 8:
        assert s - 1 < s_star <= s          # within one eighth, rounded up
    elif s_star > 8:
        assert s == 8
    else:
        assert s == -8


def wrong_once(index, margin):
    """Invert decision `index` when it is made less than `margin` eighths from s*."""
    def make(s_star):
        return lambda i, t: i == index and abs(s_star - t) < margin
    return make


@pytest.mark.parametrize("index,margin", [(0, 3), (1, 3), (2, 1), (3, 1)])
def test_sar_recovers_one_wrong_decision_near_threshold(index, margin):
    flipped = 0
    for s_star in FINE:
        s, _ = sar_search(ideal(s_star), flip=wrong_once(index, margin)(s_star))
        assert s == sar_round(s_star), (s_star, index)
        _, trials = sar_search(ideal(s_star))
        flipped += abs(s_star - trials[index]) < margin
    assert flipped > 50            # the case was really exercised


@pytest.mark.parametrize("index,margin", [(0, Fraction(25, 8)), (1, Fraction(25, 8)), (4, Fraction(1, 8))])
def test_redundancy_is_no_wider_than_claimed(index, margin):
    # Documents the limits: a wrong decision further from the threshold is not recovered.
    missed = [s for s in FINE if sar_search(ideal(s), flip=wrong_once(index, margin)(s))[0] != sar_round(s)]
    assert missed


# measurement
def test_measure_matches_closed_form():
    rng = np.random.default_rng(7)
    # Dyadic values keep the float comparator exact, so the closed form applies.
    err = np.round(rng.normal(0, 0.3, MSB_UNITS) * 64) / 64
    for ref_err, offset in [(0.0, 0.0), (0.125, 0.0), (-0.1875, 0.25), (0.3125, -0.375)]:
        s1, s2 = measure(err, ref_err=ref_err, offset=offset)
        for k in range(MSB_UNITS):
            assert s1[k] == sar_round(Fraction(8 * (err[k] - ref_err + offset)).limit_denominator(1 << 12))
            assert s2[k] == sar_round(Fraction(8 * (ref_err - err[k] + offset)).limit_denominator(1 << 12))


def test_swap_cancels_offset():
    rng = np.random.default_rng(11)
    for _ in range(50):
        err = rng.normal(0, 0.15, MSB_UNITS)
        ref_err, offset = rng.normal(0, 0.1), rng.normal(0, 0.25)
        s1, s2 = measure(err, ref_err=ref_err, offset=offset)
        d = s1 - s2
        unclipped = (abs(s1) < 8) & (abs(s2) < 8)
        # ceil() puts each s within one eighth above s*; the offset drops out of s1 - s2.
        assert np.all(np.abs(d - 16 * (err - ref_err))[unclipped] < 1)


def test_swap_cancels_load_mismatch_to_first_order():
    err = np.linspace(-0.4, 0.4, MSB_UNITS)
    with_mismatch = calibrate(err, load_mismatch=0.01)["d"]   # 1 % alone is 2.6 eighths
    without = calibrate(err)["d"]
    assert max(abs(a - b) for a, b in zip(with_mismatch, without)) <= 1


def test_measure_clips_at_full_range():
    s1, s2 = measure([3.0, -3.0] + [0.0] * 13)
    assert (s1[0], s2[0], s1[1], s2[1]) == (8, -8, -8, 8)


def test_noise_needs_a_generator():
    with pytest.raises(ValueError):
        measure([0.0] * 15, noise=0.05)
    s1, s2 = measure([0.0] * 15, noise=0.05, rng=np.random.default_rng(1))
    assert np.all(np.abs(s1) <= 2) and np.all(np.abs(s2) <= 2)


# mean removal and order
def test_mean_removal():
    d = [3, -2, 0, 7, -16, 16, 5, 1, 1, -4, 2, 0, -9, 8, 4]
    big = mean_removed(d)
    assert sum(big) == 0
    assert big == [15 * v - sum(d) for v in d]
    assert mean_removed([v + 5 for v in d]) == big     # a common error (the reference) drops out
    assert greedy_order([v - 3 for v in d]) == greedy_order(d)


def test_equal_units_keep_index_order():
    assert greedy_order([4] * 15) == (list(range(15)), list(range(15)))


def test_ties_go_to_the_lowest_index():
    # D = (15, -15, 0, ..., 0): the zeros first in index order, then 0 before 1 (|0 + 15| = |0 - 15|).
    order, rank = greedy_order([1, -1] + [0] * 13)
    assert order == list(range(2, 15)) + [0, 1]
    # D_3 = D_9 = -30, D_5 = +30, others 0: after the zeros, S = 0, and 3 (|-30|) ties with
    # 5 (|+30|) and 9: 3 goes first, then 5 brings S back to 0, then 9.
    d = [0] * 15
    d[3] = d[9] = -2
    d[5] = 2
    big = mean_removed(d)
    assert big[3] == big[9] == -28 and big[5] == 32 and big[0] == 2
    order, _ = greedy_order(d)
    expected = independent_greedy(big)
    assert order == expected


def independent_greedy(big):
    """The rule written out a second way: scan units by index, keep the first strict minimum."""
    used = [False] * len(big)
    running, order = 0, []
    for _ in big:
        best = None
        for j, value in enumerate(big):
            if not used[j] and (best is None or abs(running + value) < abs(running + big[best])):
                best = j
        used[best] = True
        running += big[best]
        order.append(best)
    return order


def has_tie(big, opposite_only=False):
    """Whether the greedy meets a tie; opposite_only: only ties between unequal D
    (S + D_a = -(S + D_b)), the ones whose choice changes the output."""
    used, running = [False] * len(big), 0
    for _ in big:
        costs = sorted((abs(running + v), j) for j, v in enumerate(big) if not used[j])
        best = [j for c, j in costs if c == costs[0][0]]
        if len({big[j] for j in best}) > 1 or (len(best) > 1 and not opposite_only):
            return True
        used[costs[0][1]] = True
        running += big[costs[0][1]]
    return False


def test_greedy_matches_independent_rule():
    rng = np.random.default_rng(3)
    for _ in range(500):
        d = [int(v) for v in rng.integers(-16, 17, MSB_UNITS)]
        order, rank = greedy_order(d)
        assert order == independent_greedy(mean_removed(d))
        assert sorted(order) == list(range(MSB_UNITS))
        assert all(order[rank[j]] == j for j in range(MSB_UNITS))


def test_running_sum_stays_small():
    rng = np.random.default_rng(5)
    for _ in range(200):
        d = [int(v) for v in rng.integers(-16, 17, MSB_UNITS)]
        big = mean_removed(d)
        order, _ = greedy_order(d)
        sums = np.cumsum([big[j] for j in order])
        assert sums[-1] == 0
        assert np.max(np.abs(sums)) <= max(abs(v) for v in big)


def test_units_given_in_both_orders():
    # Unit errors on the 1/16-LSB grid with a 1/16-LSB_cal offset are measured exactly
    # (d_k = 16 e_k), so units with equal d carry equal currents: whichever of them a tie
    # sends first, the output is the same. Each order must follow its own rule (with the
    # ties to the lowest index, the reversed list is not always the mirrored order), and
    # both give the same INL unless a tie between opposite values (S + D_a = -(S + D_b))
    # sends different currents first: test_hand_worked_order has one.
    binary = np.array([8.0, 4.0, 2.0, 1.0])
    rng = np.random.default_rng(2024)
    mirrored = same_inl = 0
    for case in range(200):
        # Even cases: errors from a narrow range, so equal d and ties are common. Odd cases:
        # distinct errors from a wider one, so most orders meet no tie and must mirror.
        if case % 2:
            err = rng.choice(np.arange(-10, 11), MSB_UNITS, replace=False) / 16
        else:
            err = rng.integers(-6, 7, MSB_UNITS) / 16
        forward = calibrate(err, offset=1 / 16)
        backward = calibrate(err[::-1], offset=1 / 16)
        assert forward["d"] == [int(v) for v in 16 * err]
        assert backward["d"] == forward["d"][::-1]
        assert forward["order"] == independent_greedy(forward["D"])
        assert backward["order"] == independent_greedy(backward["D"])
        if not has_tie(forward["D"], opposite_only=True):
            inl_f = order_inl(16 + err, binary, forward["order"])
            inl_b = order_inl(16 + err[::-1], binary, backward["order"])
            np.testing.assert_allclose(inl_f["inl"], inl_b["inl"], atol=1e-12)
            same_inl += 1
        if not has_tie(forward["D"]):
            assert backward["order"] == [MSB_UNITS - 1 - j for j in forward["order"]]
            mirrored += 1
    assert same_inl >= 20
    assert mirrored >= 50
    # A case without ties, mirrored exactly.
    err = np.array([10, 11, -1, 5, -7, 3, 7, 14, -5, 4, -8, -3, 12, -6, -2]) / 16
    forward, backward = calibrate(err, offset=1 / 16), calibrate(err[::-1], offset=1 / 16)
    assert not has_tie(forward["D"])
    assert backward["order"] == [MSB_UNITS - 1 - j for j in forward["order"]]
    assert order_inl(16 + err, binary, forward["order"])["inl_max"] == pytest.approx(
        order_inl(16 + err[::-1], binary, backward["order"])["inl_max"], abs=1e-12)


def test_tied_units_in_both_orders():
    # Units 0 and 14 have equal errors: in index order unit 0 goes before 14; reversed,
    # the same pair sits at 14 and 0 and again index 0 goes first. The orders are not
    # mirrors, the INL is the same.
    err = np.zeros(MSB_UNITS)
    err[0] = err[14] = 2 / 16
    err[7] = -4 / 16
    forward, backward = calibrate(err, offset=1 / 16), calibrate(err[::-1], offset=1 / 16)
    # d = (2, 0 x 6, -4, 0 x 6, 2), sum 0: D = (30, 0 x 6, -60, 0 x 6, 30).
    assert forward["D"][0] == 30 and forward["D"][7] == -60
    assert forward["order"] == [1, 2, 3, 4, 5, 6, 8, 9, 10, 11, 12, 13, 0, 7, 14]
    assert backward["order"] == [1, 2, 3, 4, 5, 6, 8, 9, 10, 11, 12, 13, 0, 7, 14]
    binary = np.array([8.0, 4.0, 2.0, 1.0])
    np.testing.assert_allclose(order_inl(16 + err, binary, forward["order"])["inl"],
                               order_inl(16 + err[::-1], binary, backward["order"])["inl"], atol=1e-12)


def test_hand_worked_order():
    # d = 16 (e_k - e_R); D = 15 d - sum(d) with sum(d) = 0 here.
    d = [4, -4, 2, -2, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]
    # D = 60, -60, 30, -30, 0 x 11: zeros first (4..14), then S = 0: |30| ties |-30|
    # -> unit 2 (S = 30), then -30 (unit 3, S = 0), then 60 vs -60 -> unit 0, then 1.
    order, rank = greedy_order(d)
    assert order == list(range(4, 15)) + [2, 3, 0, 1]
    assert rank[0] == 13 and rank[4] == 0


def test_order_improves_inl():
    binary = np.array([8.0, 4.0, 2.0, 1.0])
    rng = np.random.default_rng(9)
    before, after = [], []
    for _ in range(300):
        msb = 16 * (1 + rng.normal(0, 0.05, (MSB_UNITS, 16))).mean(axis=1)
        cal = calibrate(msb - 16, offset=rng.normal(0, 0.25))
        before.append(order_inl(msb, binary, list(range(MSB_UNITS)))["inl_max"])
        after.append(order_inl(msb, binary, cal["order"])["inl_max"])
    assert np.median(after) < 0.6 * np.median(before)


def test_output_levels():
    msb = np.arange(15) + 16.0
    levels = output_levels(msb, [8, 4, 2, 1], list(range(15))[::-1])
    assert levels[0] == 0 and levels[15] == 15
    assert levels[16] == msb[14] and levels[255] == msb.sum() + 15
    with pytest.raises(ValueError):
        output_levels(msb, [8, 4, 2, 1], [0] * 15)


def test_cli_order(capsys):
    assert main(["order", "1", "-1"] + ["0"] * 13) == 0
    out = capsys.readouterr().out
    assert "order = 2 3 4 5 6 7 8 9 10 11 12 13 14 0 1" in out


def test_sub_value_inverts_the_rtl_encoding():
    # rtl/dac8_logic.sv sub_of: v > 0 -> {1, v}, v < 0 -> {0, -v}, 0 -> 0
    for v in range(-8, 9):
        sign, magnitude = (1, v) if v > 0 else (0, -v)
        assert sub_value(sign, magnitude) == v
    with pytest.raises(ValueError, match="magnitude"):
        sub_value(1, 9)


@pytest.mark.parametrize("offset", [-2.5, 0.0, 1.25])
def test_ideal_d_is_what_the_sar_returns_within_its_rounding(offset):
    errors = np.linspace(-1.6, 1.6, 65)
    s1, s2 = measure(errors, offset=offset / 8)
    d = s1 - s2
    assert np.all(np.abs(d - ideal_d(errors, offset)) <= 1.0 + 1e-9)


def test_ideal_d_clamps_as_the_sub_dac_does():
    # a unit 1.5 LSB high with no offset: s1* = 12 -> 8, s2* = -12 -> -8, d = 16, not 24
    assert ideal_d(1.5) == 16
    assert ideal_d(0.25) == 4
