# Full-scale settling misses at ss_hot by about 3 %

Seen (CI run of the first cut, `settle` bench): the rising full-scale step takes 310 ns to
stay within 0.5 LSB at ss_hot, against 300 ns; falling 267 ns. tt 264/228, ss_cold 278/251,
ff_hot 236/203 ns.

Likely cause, from the figures, not yet simulated in isolation: the output's time constant is
larger than the plan's R_L (2 pF + C_out) with C_out <= 60 fF. (310 - 3) ns / 6.23 at
R_L = 21.1 kOhm is 2.33 pF, so C_out is near 330 fF. Each unit's drain node NU is tied to
OUT through its on switch and moves with OUT: 16 cascode drains and four lvt switches of
W = 2 um on each of 19 units, roughly 15 fF a unit. The plan's 40 fF budget for the array's
OUT node did not count these nodes. The rise is slower than the fall because the switch
source starts near its V_th when OUT is low.

Fix, not made yet: smaller switches (W = 1 um still leaves M2 saturated at ss_cold) and
shared or smaller cascode drain diffusion; then the array's OUT node capacitance with the
units on gets its own row. Until then `dac8:spec:settling` is pending.
