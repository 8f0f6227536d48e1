# Model: its own order differs from the transistors' at two of three tt runs

**Seen.** `tools/model_check.py` on the three runs of the lead's startup run at tt
(build/work/lead-startup-tt/spec/startup: nominal, samples 1 and 2; schematic array):

| Run | model_diff_lsb | inl_units_lsb (bench) | model_order_match |
|---|---|---|---|
| tt | 0.0080 | 0.0080 | 1 |
| tt_sample_1 | 0.0067 | 0.0067 | 0 |
| tt_sample_2 | 0.0123 | 0.0123 | 0 |

With the captured order given (+ranks) the model agrees with the transistors well within
the 0.15 LSB of `model_agreement`; but calibrating on its own, the model's logic chose
another order on both mismatch samples. Its d_k against those the bench read back
(sixteenths of an LSB):

    sample 1  transistors  -3  2 -1 -1  3 -1 -1 -5 -1 -5  0 -3 -5  1 -1
              model        -3  3  1 -1  3 -1 -1 -5 -1 -5  1 -3 -5  1 -1
    sample 2  transistors   4  0  8  7  0 -2  3 -6  4  3 -3  6 -2 -1  3
              model         3 -1  7  7 -1 -3  3 -7  3  1 -3  5 -3 -1  1

**Cause.** The model measures each unit as its step on OUT in the natural sweep, with an
ideal comparator (no offset, no noise, nominal loads) and the spare at the sweep's LSB; the
chip measures the unit on a CAL load with its own comparator, and each s is rounded to an
eighth in both. The d_k differ by 1 or 2 at a few units, and after the mean is removed
that is enough to turn the greedy order elsewhere. Which of those differences gives it was
not isolated, except that a comparator offset alone does not: on sample 1, offsets from
-0.5 to +0.5 LSB_cal in steps of 1/16 gave only two sets of d_k, neither the transistors'.

**Fix.** None in the model: the specification judges the model with the same order, which
is what +ranks gives it, and the transistors' own order is checked against dac8ref by the
bench's `order_match` (1 on all three). `model_order_match` is printed for what it says,
and is bound by no row.
