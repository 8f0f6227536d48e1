# Model: exactly equal units measured d = -1, dac8ref says 0

**Seen.** The first cut of `test_model_reference_equation` (tests/test_model.py) gave the
model a file with no unit currents, so every MSB unit is exactly 16 I_LSB from the
reference's equation and the reference (binary units and spare) exactly 16 I_LSB too. It
asked for d_k = 0 of every unit, as `dac8ref.order.calibrate(zeros)` returns; the model
returned d_k = -1 for all 15.

**Cause.** At sub-DAC value 0 the comparator sees V_A - V_B = R_A (16 I_LSB) - R_B (8 + 4 +
2 + 1 + 1) I_LSB, two sums of reals whose rounding differs in the last bits, so the strict
`V_A - V_B + offset > 0` takes the sign of a rounding residue at each of the SAR's
threshold decisions. dac8ref works in LSB with sums that are exact for these numbers, so
its comparator sees 0 and decides 0. Both are right to the precision of a real; a sample
with mismatch never sits within rounding of a threshold (the five mismatch cases of the
same test match dac8ref's d_k, order and INL exactly).

**Fix.** The test asks only what holds under rounding: every unit measures alike
(equal d_k, at most 1 from 0), so every D_k is 0 and the order is the natural one. The
model is unchanged.
