# The startup bench's idle sources cut the time step where they did nothing

**Seen.** The clean-clone CI run of 1a75706 (2026-12-23) passed in 6,558 s, over the
90 minutes that CI may take; the nine startup runs were its long pole. In a 6 us cut of the
tt power-up transient of that commit (its own deck, `tran` stopped at 6 us, `rusage all`),
the accepted time points bunched not only at the clock's edges but also every 20 ns from
1 us on: about 500 points in each of five 5 ns bins of the clock period, 2,500 of the cut's
8,724.

**Cause.** The sweep's 19 PWL lines are in the deck from time 0, each with a corner at
every code step of the sweep (20 ns apart from 1 us to 16 us). In the power-up transient the
multiplexers hold them off, but every corner of a PWL source is a breakpoint, and ngspice
restarts its step there. The same held the other way: the 10 MHz bench clock's pulse set
four breakpoints a period in the sweep transient, where the clock is held high, and the
sweep of 1a02c22 at ss_cold had about 2,000 of its 28,427 points at those edges.

**Fix.** benches/startup.py: the sweep's lines take `td={1 - sweep_mode}` (1 s out in the
power-up, none in the sweep) and the clock's first edge `{25n + sweep_mode}`; `alterparam`
and `reset` move them between the two transients. On the 6 us cut the points fell from 8,724
to 6,473 and the analysis from 172.7 s to 138.2 s (two runs side by side), and OUT, VBP and
VBC at the end of the cut agree within 1 uV.

Over whole runs (`signoff sim signoff/dac8.toml startup`, 2026-12-24, ss_cold against the
run of 1a02c22): the power-up transient took 56,620 points against 60,384 (the read-back
also starts 1.5 us sooner), and the sweeps 22,935 to 23,320 points against 28,427.

**Also tried** on the same cut: Gear integration (18 % more points) and a 10 or 20 ns cap on
the time step (6 and 9 % fewer points, no faster). `bypass` in the power-up transient alone
cut its load time by a quarter, but over a whole run (`signoff sim ... startup --corner
tt,ss_cold --samples 2` on 3c516b5, 2026-12-24) OUT wandered by 1.8 mV between READY and the
read-back at ss_cold, where it holds within 0.01 mV without it: ready_error read 0.89 LSB and
the wake's error 1.87 LSB at tt. Not taken.
