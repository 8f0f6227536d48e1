# mc at ss_cold: LSB-cell sigma above its range, full scale spreads 2.5 %

**Found by** the first `make mc SEEDS=40` (benches/mc.py, 40 fixed seeds at ss_cold,
schematic, the array with one cascode per unit as netlisted on 2026-12-22).

**Figures.** mc_yield met: 40 of 40 samples at INL ≤ 0.75 LSB after calibration (0.28 to
0.74 LSB; before it 0.41 to 1.38). Two project rows missed:
- `mc_cell_sigma`: σ(I)/I of one LSB cell 5.15 % (mean over the samples of each sample's
  σ/mean over its 256 cells; per sample 4.70 to 5.61 %), against the architecture's 4.5 to
  5.0 %.
- `mc_full_scale`: V(255) − V(0) from 0.751 to 0.838 V, σ 2.5 % of 0.795 V; two samples
  outside 0.76 to 0.84 V (0.751 V low at sample 11, 0.7583 V at sample 2). The architecture
  expects 1 to 2 %.

**Cause, cell sigma.** M1 (pfet_01v8 W 1 L 3, σ(V_th) 3.38 mV) works at gm/ID ≈ 15 at
174 nA and ss_cold, not the 14 the array's size comment assumed: 15.2 × 3.38 mV = 5.1 %.

**Cause, full scale.** The reference's A/B mirror branches and the op-amp's offset, in
about equal shares (notes/ref-full-scale-mismatch.md, 40 seeds at ss_cold with the
reference alone: 2.49 % as drawn, 1.73 % with an ideal op-amp, op-amp offset 1.45 mV σ). The
loop holds V_A = V_B, so a branch error lands wholly on the bipolars, and the unit current
moves by dK/K = −ε_B − (ε_B − ε_A)/ln 8: B's error once as the copy of the branch that sets
K, the A/B difference once more through the PTAT term. The op-amp's offset enters through
(1 + R1/R0)/α. What remains with neither (0.3 %) is the resistors and the rest; the array's
own 256 cells add about 0.3 %.

**Fix, full scale (applied in dac8_bgr).** Q2 24 cells instead of 8 and R0 l = 150 (same n):
ln 24 divides the A/B term and R1/R0 falls from 9.6 to 6.3, so the op-amp offset counts 0.69
times as much. `mc` at ss_cold, 40 seeds: mean 0.7986 V, σ 1.72 %, 0.7734 to 0.8285 V, row
met. Stacked branch sources and a larger op-amp did not work (notes/ref-full-scale-mismatch.md).

**Tried, cell, and undone.** M1 L 3 → 3.5 µm, then 3.25 µm, at W 1 wherever it is the LSB cell's
source (the array's 256, the reference's XMA1/XMB1/XMCB/XMCF, every sub-DAC source, the
replicas in benches/ref_opamp.sp, array_nodes.sp, ref_start.sp, ref_tc.sp), so every mirror
ratio holds; the grid's row-pair pitch follows L (8.5 → 9.5 µm, area 7,580 → 8,240 µm²).
`make mc SEEDS=40` (same seeds): `mc_cell_sigma` 4.53 % (per sample 4.11 to 4.99 %), met
but at the floor: it fell by 12 %, not the sqrt(3/3.5) = 7.4 % of the area alone, since
gm/ID fell too (15.2 → 14.5 /V: a longer channel at the same current sits deeper in
inversion). Interpolating as σ ∝ L^−0.83, L = 3.25 µm would give about 4.8 %, the middle of
the range: 4.80 % measured at L 3.25 (`make mc SEEDS=40`, 2026-12-22). L is back at 3 µm: at 3.25 the
startup transient ran three times slower (notes/sim-source-l325.md); the row is pending. With N = 8 still in
the reference, `mc_full_scale` was 0.763 to 0.837 V, σ 2.15 % of 0.797 V; mc_yield 40 of 40.
Margins (ref_opamp): V_SG(M1) up 11 to 15 mV, unit M1 78 to 94 mV beyond V_DSsat (76 to 92
before), the VBC sink 75 mV at ss_cold (84 before).
