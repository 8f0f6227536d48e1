# Model: its own order differs from the transistors' on mismatch samples

**Seen.** With the model fed the unit steps of the run's own natural sweep and forced to the
captured order, `model_diff_lsb` equalled `inl_units_lsb` to the last digit in every run
(CI-57a9cc7), and calibrating on its own the model chose another order on every mismatch
sample: its d_k differed from the transistors' read-back by 1 or 2 sixteenths of an LSB
at a few units, and after the mean is removed that turns the greedy order elsewhere.

**Cause.** That comparison never exercised the model's calibration path: its inputs were
the sweep it was judged against, and its order was given.

**Fix.** The model's inputs now come from a block operating point of the same core and
draw, run last in the startup bench's ngspice run (every unit's and sub-DAC cell's current
at its cascode, R_L, R_A and R_B from test currents), and from the comparator's block
benches at the corner without mismatch. The model calibrates on them through the RTL and
chooses its own order. `model_draw_lsb` shows that the inputs are the core's draw (each
unit's block current times R_L against its natural-sweep step). The rows
`model_dk_diff` (at most 1/8 LSB) and `model_inl_own` (at most 0.15 LSB) bound what the
yield depends on; `model_order_match` is printed and bound by no row, since each of the 30
SAR results is a threshold rounded to 1/8 LSB and the comparator's draw inside the core
cannot be repeated in a block.

The model's comparator has no noise in this comparison: ngspice's devices are silent in a
transient, so the transistors decide without noise. With the block's noise (0.31 mV rms
with the CAL nodes' kT/C) the d_k of tt sample 1 differed by 2 sixteenths at one unit;
without it, by at most 1 on both samples (`signoff sim signoff/dac8.toml startup --corner tt
--samples 2` at 56e64e9, 2026-12-23, and `tools/model_check.py` run again on its folders with
the noise set to 0). The one sixteenth that remains is the core comparator's own
offset, which moves where each SAR result rounds.
