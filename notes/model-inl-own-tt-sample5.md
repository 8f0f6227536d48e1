# model_inl_own_mismatch missed on one tt sample

**Seen.** In the clean-clone CI run of 9c70f10 (2026-12-24), the first with the drawn loads in
every bench, `model_inl_own_mismatch` read 0.157 LSB against its 0.15 on tt sample 5; the other
four samples read 0.0028 to 0.046 LSB, and every other model row met its bound there
(model_diff 0.0076, model_dk_diff 0.0625 LSB on that sample).

**Cause, as far as read.** The model's SAR results differ from the transistors' by 1/16 LSB at
seven of the fifteen units (3, 7, 10, 11, 12, 13 and 14), so the model chooses
another order (model_order_match 0) and its INL in that order is 0.584 LSB against the
transistors' 0.427 in theirs. Each d_k is a threshold rounded to 1/16 LSB (review R22), so a
unit near a threshold can round either way. The extracted loads are drawn as the kit's 1p41
segment, so the sample's draw differs from that of the runs before; whether the draw alone or
the model's CAL-node inputs moved the five thresholds has not been examined.

**Open.** Listed unmet in signoff/pending. Next: compare the model's CAL-node voltages with the
transistors' at each trial of that sample.
