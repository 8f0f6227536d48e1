# Greedy order: 6.2 k gates in the first cut

**Seen.** Yosys `synth` of the first cut gave 6238 generic cells, of which about 5 k were
the greedy selection: for each of the 15 candidates, 15 d_j, minus sum(d), plus the
running sum S (15 bits), an absolute value and a 15-bit compare.

**Cause.** Per-candidate arithmetic that is shared, and widths sized for the worst sum of
all D rather than what the greedy allows.

**Fix.** (1) Keep acc = S - sum(d) in one register, so S + D_j = acc + 15 d_j and no
candidate subtracts sum(d). (2) Store 15 d_j (9 bits) when s2 is known, so no candidate
multiplies. (3) Narrow to 11 bits: sum(D) = 0, so while S > 0 some unit left has D_j < 0
(and the reverse), which keeps |S| <= max|D_j| <= 480; acc stays within +-720 and
acc + 15 d_j within +-960. Result: 3626 cells, same order on every bench set.
