# The LSB source at L 3.25 um made the startup transient three times slower

Seen: the mc bench measured sigma(I)/I of one LSB cell at 5.15 % at ss_cold (40 samples,
W 1 L 3) against the plan's 4.5 to 5.0 %. L 3.5 gave 4.53 % (40 samples, branch cell-l35,
with the reference's former 1:8 core), L 3.25 gave 4.80 % (40 samples, `make mc SEEDS=40`,
mc_yield 39 of 40, full scale 0.775 to 0.828 V), with every block row still met at every
corner (block benches at each corner, 2026-12-22). But the clean-clone CI run of commit e461339 (L 3.25) had
not finished the power-up transient of tt, ff_hot and three of the five tt samples after 80
minutes, where L 3 took 23 minutes for it; ss_hot took 62 (ss_cold and two samples 23 to 25).

Cause, as far as it was found: a 10 us cut of the tt power-up transient, the same deck with
one block swapped at a time, ran in 272 s with every block at L 3, 281 s with the new
reference and the L 3 array, and had not finished after 15 minutes with the L 3.25 array
(extracted or schematic alike; run folder /tmp/diag, not kept). So it is the array's 256
sources at L 3.25 in the kit's continuous model, not the layout or the reference; why the
time steps shrink there was not found.

Fix for now: L back to 3 um everywhere (array, reference branches and replicas, sub-DAC,
benches, layout): the per-run time limit of the startup bench (100 minutes) and CI's 90
minutes cannot take a threefold slower transient. `mc_cell_sigma` is pending with its
figure. Next: find which model quantity steps at L 3.25 (or try L 3.5, whose transient was
not timed), or raise W and L together at the same W/L.

**Found later (notes/sim-klu-numbering.md).** Not the length: the schematic at L 3.25 runs as
fast as at L 3; the extracted array's device order, which sets how ngspice numbers its nets
and so how KLU orders the matrix, made Newton take 2.7 times the iterations. The startup bench
now numbers the array's nets in the schematic's order, and L is 3.25 um again.
