# The startup bench ran at a seventh of the truncation-error tolerance of every other bench

**Seen.** CI of 2e49073 did not finish within its two hours; the clean-clone run of 07a6134
took 130.7 minutes, 108 of them the slowest startup run (notes/ci-time-startup-load.md).
Every ngspice log of the startup bench says `Reducing trtol to 1 for xspice 'A' devices`.

**Cause.** ngspice lowers `trtol` (the factor on the local truncation error that sets the time
step, default 7) to 1 in any circuit with XSPICE devices, and an `.option trtol` does not undo
it; only the control variable `xtrtol` does (ngspice's cktdojob.c, read in a public copy of its
source). The startup bench is the only bench with such devices (its bridges and the logic in
d_cosim), so it alone ran every transient at trtol 1. The earlier trial of `trtol 20 or 40`
on the sweep (notes/sim-sweep-points.md) was this override at work, not a lack of effect.

**Measured** (2026-12-25, the tt deck that `signoff sim signoff/dac8.toml startup --corner tt
--samples 0` wrote at 2e49073, run by hand beside four other ngspice jobs):
- Power-up transient, cut at 12 us (the reference wait and the first five SAR
  configurations), `set xtrtol=1 / 3 / 7`: 12,913 / 9,353 / 7,893 accepted points, 59,842 /
  43,841 / 35,376 iterations, 498 / 353 / 289 s of analysis. The five SAR results read back
  the same bits at all three; CAL_A - CAL_B 2 ns before each of the 40 clock edges of those
  configurations agree within 0.5 uV (the SAR resolves about 200 uV); OUT, CAL_A, CAL_B and VBP
  at 12 us within 16 uV.
- Sweep transient (the bench's second transient with the natural order as the captured one),
  trtol 1 against 7: 22,498 / 13,064 accepted points, 915 / 664 s. At 7 the 256 codes read up
  to 7.3 uV (0.0023 LSB) and the unit steps up to 9.4 uV off those at 1, and the natural
  levels, their sums, up to 34 uV; INL 0.2953 against 0.2944 LSB.

**Fix.** benches/startup.py sets `xtrtol=7` for the power-up transient, the tolerance of every
other bench, and unsets it for the sweep, which keeps trtol 1: its unit steps are read to
a few uV (notes/sim-sweep-points.md), and 9 uV is the size of what it resolves there.
