# The startup bench's per-code sweep cost as much as its power-up transient

**Seen.** A startup run took 46.5 minutes alone, half of it in the per-code sweep (23 min
for 14.3 us of transient at reltol 1e-4), and in CI-6b64ff0 nine such runs beside the logic
flow ran past the bench's limit (notes/ci-startup-timeout.md). The sweep of a tt run
(`make startup`, commit d03c145) wrote 53,783 time points: 4,913 in its first 4 us, where the bench
clock still ran until the multiplexers switched, and about 95 for each of its 512 steps, 30
of them inside the 0.1 ns edge of the code source, where the behavioural decoder's outputs
jumped.

**Cause.** Two things in the bench, none in the design: (1) the 4 us before the first
step ran the 10 MHz clock, 40 clock cycles of edges, though the operating point at the
corner's VDD already holds the settled core; (2) the decoder was behavioural sources of a
0.1 ns code staircase, each output a step with no ramp.

**Fix.** benches/startup.py: the sweep transient starts in sweep mode (clock high, the
bench's lines driving, 2 pF out) from its operating point, with 1 us at code 0; every line is
a PWL source that ramps in 1 ns, the captured order entering as parameters of those sources.
Measured on cuts of that tt sweep (its netlist, 64 or 84
steps, rusage): 92 time points a step before, 60 and 59 with the PWL lines; 416 points for
the first 1 us instead of 4,913 for 4 us. The whole sweep goes from 53,783 points to about
30,600 (512 steps).

**A natural part of 20 codes, each held 500 ns.** Only 20 codes of the natural order carry the
unit currents (0, 1, 2, 4, 8, 16, 32 .. 240). Swept one step (20 ns) each, a tt run (`make startup`, commit 0ea4436,
2026-12-22) misread them: each such step moves OUT by up to 16 LSB instead of one, and the
natural codes read up to 214 uV (0.07 LSB) off a sweep of all 256 codes one LSB a step
(the d03c145 run; the captured part agreed within 4 uV), in a slow swing over the 20 steps
(+47 uV at code 80, -214 uV at 240) that the last 4 ns of a step do not show: the bias lines
recover from the larger steps over hundreds of ns (about 240 ns). inl_units went from 0.008
to 0.036 LSB. Held 1 us each (a cut of the same deck, the order of the 0ea4436 run), the natural
codes read within 9 uV (0.003 LSB) of the 256-code sweep at the end of the hold and at its
middle (500 ns); 20 ns after the step, up to 67 uV off. The bench holds each 500 ns (25
steps) with a 20 ns cap on the time step; the natural order's 256 levels are the unit steps'
sums (the pre-calibration INL, printed and bound by no row). The sweep goes to about 17,500
time points.

**The power-up's clock: tried and dropped.** A PWL pulse sets four breakpoints a period, and
ngspice restarts its time step at each. A smooth clock of the same edges (VDD/2 (1 +
tanh(80 sin(2 pi f (t - 25 ns)))), about 0.6 ns from 10 to 90 %) took 3,747 accepted points
and 18,241 iterations for the first 6 us against 5,506 and 19,853 (two cuts of the
same deck, same load). But in the clean-clone CI run of commit 797eb52 the SAR read back
nonsense at ss_cold and ss_hot (d_k of -7 to +6 sixteenths where the units had none,
dk_err 0.45 and 0.30 LSB, order_match 0). A 9.1 us cut of that ss_cold deck read the first unit's two SAR results: with the pulse clock, with and
without the bench's numbering of the array's nets (notes/sim-klu-numbering.md), the same bits
(trial 0, decisions 0 and 1); with the smooth clock the second configuration's trial was 10
of 16, as in the CI run. So the clock, not the numbering: probably, without the breakpoints,
the integrator stepped over the start of the StrongARM latch's regeneration, which decides on
a 0.2 mV difference (not examined further). The bench keeps the pulse.

**Also tried.** On a 64-step cut of the sweep (the first 4 us as before): a 0.3 ns ramp, 64
points a step; a 3 ns ramp, 69; a 10 ns cap on the time step instead of 5 ns, 55; trtol 20 or
40, no change (that `.option` never took effect: XSPICE devices hold trtol at 1 unless
`set xtrtol` says otherwise, notes/sim-xspice-trtol.md); Gear, 33 % more iterations; bypass, no faster. For the power-up transient (a
4 or 6 us cut): clock edges of 2 ns instead of 0.5 (13 % slower: more rejected points), the
logic's bridge outputs at 1 ns instead of 0.2 (no change), Gear integration (22 % slower),
a 20 ns cap on the time step (5 % faster, not taken), bypass (10 % faster, but the CAL
nodes' difference moved by up to 9 uV, 5 % of the SAR's 1/16 LSB: not taken).
