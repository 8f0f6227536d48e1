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

**Cause, full scale.** The reference's A/B mirror branches. Operating points over 16 seeds
at ss_cold (build/work/mc-dev/fsx; each deck a fresh draw): with `dac8_opamp` full scale
spreads 3.2 %; with an ideal VCVS in its place still 2.4 % (branch current A 3.3 %, B 1.3 %);
with the ideal op-amp and the A/B branch devices' mult raised a hundredfold (mismatch / 10)
0.9 %. Two 32-cell branches sit about 0.9 % apart; the loop turns that into a tap error
V_T ln(I_A / I_B), which reaches V_FS multiplied about 13 times, as an op-amp offset does.
What remains (0.9 %) is the array-to-branch mirror ratio and the resistors.

**Fix (proposed, not applied: the array and the reference are the lead's blocks).**
- Cell: M1 area up by (5.15 / 4.75)² ≈ 1.18, e.g. W 1 L 3.5 (about 4.75 %), checked against
  the headroom at 1.62 V (array_headroom) and the OUT-node budget.
- Full scale: the A/B branch pair's mismatch has to fall about 2.5 times for a spread near
  1 % (about 6 times the area of each branch's M1 and M2 at the same mult rule, or another
  way of taking the pair's error out of the loop); then the op-amp's share (3.2 % against
  2.4 %), and `make mc SEEDS=40` again.

**Applied, cell (branch cell-l35).** M1 L 3 → 3.5 µm at W 1 wherever it is the LSB cell's
source (the array's 256, the reference's XMA1/XMB1/XMCB/XMCF, every sub-DAC source, the
replicas in benches/ref_opamp.sp, array_nodes.sp, ref_start.sp, ref_tc.sp), so every mirror
ratio holds; the grid's row-pair pitch follows L (8.5 → 9.5 µm, area 7,580 → 8,240 µm²).
`make mc SEEDS=40` (same seeds): `mc_cell_sigma` 4.53 % (per sample 4.11 to 4.99 %), met
but at the floor: it fell by 12 %, not the sqrt(3/3.5) = 7.4 % of the area alone, since
gm/ID fell too (15.2 → 14.5 /V: a longer channel at the same current sits deeper in
inversion). Interpolating as σ ∝ L^−0.83, L = 3.25 µm would give about 4.8 %, the middle of
the range. `mc_full_scale` now met: 0.763 to 0.837 V, σ 2.15 % of 0.797 V (still above the
1 to 2 % the architecture expects; the A/B branch fix above stands). mc_yield 40 of 40.
Margins (ref_opamp): V_SG(M1) up 11 to 15 mV, unit M1 78 to 94 mV beyond V_DSsat (76 to 92
before), the VBC sink 75 mV at ss_cold (84 before).
