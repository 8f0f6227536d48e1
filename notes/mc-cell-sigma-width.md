# mc_cell_sigma: a wider LSB source barely moves sigma(I)/I

**Seen.** With W 1.15 um at L 3 um for every LSB source, and the reference's and the
sub-DAC's W 1 / L 3 mirror devices widened alike (so that the unit current stays), the mc
bench at ss_cold over 40 samples gave sigma(I)/I 5.05 % on the mean (5.13 % at W 1 um;
row 4.5 to 5.0 %), mc_yield 0.975, full scale 0.774 to 0.829 V. Run: `signoff sim
signoff/dac8.toml mc --corner ss_cold --samples 40 -j 8` on a copy of commit ac3d239 with
those widths (schematic, 2026-12-22).

**Cause.** sigma(I)/I = (gm/ID) A_VT / sqrt(W L). At a fixed current a wider source sits
nearer weak inversion, so gm/ID rises and takes back most of what the area gives: 1.15 in W
gave 1.6 % less sigma, not the 6.7 % that the area alone would. A longer source lowers
gm/ID and adds area at once (L 3.25: 4.80 %, L 3.5: 4.53 %).

**Fix.** L 3.25 um (4.80 %), once the startup bench's slowdown at that length was traced to
the simulator's numbering of the extracted array's nets, not to the design
(notes/sim-klu-numbering.md).
