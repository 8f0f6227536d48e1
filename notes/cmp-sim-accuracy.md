# dac8_cmp: offset bench read truncation error as hysteresis

**Seen.** With mismatch, `cmp_offset` at the default `reltol` (1e-3) gave per-sample
hysteresis from −1.4 to +0.8 mV (σ 0.48 mV) while the nominal circuit showed none.
Re-running one sample with `reltol` 1e-4 and 1e-5 gave 0.4 and 0.2 mV (one ramp step) and
the same offset to 0.1 mV.

**Cause.** The StrongARM resolves a few mV at its inputs in about 0.3 ns while its nodes
swing 1.8 V; a relative tolerance of 1e-3 (1.8 mV) lets the time-step error of each
evaluation take part in the decision. The offset (mean of the up and down trip points)
was hardly moved, the hysteresis was.

**Fix.** `cmp_offset` sets `option reltol=1e-4` (25 s a run instead of 7 s). Per-sample
hysteresis over 40 samples at tt is now 0.2 to 0.4 mV, i.e. one ramp step.

**Also met.** In a hand-run ngspice loop, `alterparam` + `reset` drew a new mismatch
sample (the trip point of one sample moved by 5 mV): the benches keep one transient per
sample and never reset.
