# A mismatch sample that the calibration "made worse" was an unsettled sweep

Seen: the first CI run of the first cut (commit 586b3c4) printed, for mismatch sample 5 at
tt, INL 0.32 LSB before calibration and 0.59 LSB after: the captured order looked worse than
the natural one.

Cause: the per-code sweep at the end of the startup transient stepped every 20 ns while the
output's time constant R_L C_out was about 8 ns (C_out near 370 fF, review R6). Near full
scale each code change dipped the output by about 4.5 LSB and had not recovered at the read
point (`sweep_settle_lsb` 0.24 LSB in that run), so the captured-order sweep read codes low
by up to a quarter of an LSB, more where the order put large steps. The order itself was
right: with the sweep at 60 ns a code (the clean-clone run of 04ff7db) the same sample gave
0.46 -> 0.46 LSB, and its captured order equalled dac8ref's greedy order of the d_k read
back (checked by reading that run's printed order).

Fix: the sweep is settled before it is read, and rows show it: `sweep_settled` bounds the
change over each step's last 4 ns; `order_match` and `inl_units` (review R8) compare the
captured order with dac8ref's greedy order and the captured-order sweep with what the
natural sweep's unit currents give in that order, at every corner and on the samples.
With one cascode per unit and small switches (review R6) C_out is under 100 fF, and the step
is back at 20 ns.
