# The per-code sweep read the simulator's tolerance, not the output

Seen: with the sweep back at 20 ns a code (review R6), the first startup run at tt
(schematic, `make startup`, 2026-12-22) printed `sweep_settle_lsb` = 0.035 LSB against the
row's 0.01. Reading the output step by step: every code had settled to within 0.1 LSB 6 ns
after its edge (R_L C_out is about 1.5 ns), and then wandered by +-0.03 LSB (0.1 mV) from
time point to time point for the rest of the step.

Cause: ngspice's default reltol of 1e-3. Each time point's Newton loop stops once the node
voltages move by less than about reltol times their value, so a settled 0.8 V output carries
errors of order 1e-4 of itself, 0.03 LSB, different at each point. The same error sits on
every INL and DNL point the sweep reads.

Fix: the sweep runs at reltol 1e-4 (`sweep_settle_lsb` 0.0025 LSB at tt; a run
that ran the whole transient at 1e-4 took 54 minutes, twice
the 24.5 of the default). So that only the sweep pays for it, the sweep is a second
transient of the same ngspice run (the same mismatch draw), started from an operating
point at the corner's VDD, with the order captured in the power-up transient held by sources
(`alterparam` and `reset`); `option reltol=1e-4` given after the `reset` takes effect (given
before it, or between a `stop` and a `resume`, it did not: checked on a small RC deck). The
power-up transient keeps the default: READY, its time and the SAR's decisions need no more.
