# benches: trapezoidal ringing in the reference transients

**Seen.** `ref_start`, 1 us ramp: the probe current at the end of a flat 30 us transient
was 0.4 to 0.7 % off the .op while VBP agreed to 5e-5 %; i(vp) alternated between 5.77 and
5.85 uA every 20 ns step, VBC by 2.5 uV.

**Cause.** Trapezoidal integration rings on the stiff cascode node (VBC against the
m = 32 probe's capacitances): a simulator artefact, not the circuit.

**Fix.** `.option method=gear` in the reference benches. End errors now <= 5e-4 %.
