# startup bench: a separate .op for the model's inputs ran past the bench's limit at ss_cold

**Seen.** The first form of the block operating point was an `.op` of its own, after the
sweep, with test currents into OUT, CALA and CALB. At tt and on the tt samples it took about
a minute. In the clean-clone `.ci/run` of commit c18f544 (2026-12-23), at ss_cold ngspice's
dynamic gmin stepping, true gmin stepping and source stepping all failed, and it went on to
a transient operating point that had not ended 20 minutes later, so the run would have gone
past the bench's 80 minutes. At ss_hot the same fallback ended in time.

**Cause.** Not the design. The sweep's own operating point, of the same circuit without the
test currents, converges at every corner by source stepping. The test currents are the
difference between the two; which of them stopped the stepping was not isolated.

**Fix.** No separate `.op`. The sweep transient runs 3 us past its last step with that
step's code held (the MSB units on OUT, the binary units, the spare and the sub-DAC cells on
DUMP) and the CAL test currents ramped in, and the model's inputs are read at its end:
each unit's and cell's current at its cascode, R_L from V(OUT) and the MSB units' currents,
R_A and R_B from the test currents. A cut of that deck at ss_cold (four sweep steps, then
the 3 us hold) ran in 40 s with the sweep's usual source stepping.
