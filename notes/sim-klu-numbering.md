# The extracted array at L 3.25 took 2.7 times the Newton iterations: KLU's numbering

**Seen.** With the LSB source at L 3.25 um the startup bench's power-up transient ran about
three times slower than at L 3 (notes/sim-source-l325.md), so L went back to 3 and
`mc_cell_sigma` stayed pending at 5.13 %.

**Cause.** Not the design. Two runs (2026-12-22/23, 10 us
cuts of the tt power-up, `rusage`): the schematic design runs as fast at L 3.25 as at L 3
(44,624 iterations, 12,000 accepted points in both), with no ringing and the reference loop's
phase margin 69.0 against 69.8 degrees with the 256 real sources on VBP. Only the extracted
L 3.25 array was slow: 119,686 iterations (9.1 per accepted point against 3.7), and the two
extractions list the same devices, nets and parameters, their capacitors within 7 %. What
differs is the order in which Magic writes the devices, so the order in which ngspice numbers
the array's nets. Swapping only the numbering swaps the speed: the L 3.25 values in the L 3
numbering or in the schematic's run at 44,680 iterations; the L 3 values in the L 3.25
numbering run slow. From ngspice's source (read, not measured): the numbering fixes KLU's
elimination order, and KLU chooses its pivots at the first iteration of the transient (VDD at
0 V) and then reuses them; `.option pivrel` does not reach KLU. So the fast L 3 order was
luck, and any redrawing could have lost it.

**Fix.** benches/startup.py numbers the array's inner nets (NS<u>, NU<u>) before the core is
expanded, in the schematic's order, with zero-ampere current sources (`inum<k>`; they add
nothing to the circuit): the simulated order no longer depends on the extraction's. A 10 us
cut of the L 3.25 extracted array with this numbering at the top of the bench ran exactly as
the schematic-numbered one (19,878 iterations at 6 us against 19,880; the extraction's own
numbering 20,166 at 5 us and rising).
