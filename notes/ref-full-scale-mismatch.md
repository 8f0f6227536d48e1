# dac8_bgr: full scale spread 2.5 % over mismatch (Q1:Q2 = 1:8)

**Seen.** `mc` at ss_cold, 40 seeds (review R13, row `mc_full_scale`): V(255) − V(0) from
0.751 to 0.838 V, σ 2.5 % of 0.795 V, two samples under 0.76 V. The architecture expects
about 1 to 2 %.

**How it was taken apart.** A small deck (the reference, the op-amp or an ideal VCVS, and
a probe of 256 LSB sources whose own mismatch is made negligible with `mult` × 1000) gives
the reference's share of full scale in 1 s a seed. It reproduces the mc samples seed for
seed (sample 11: −4.8 %, sample 15: +5.3 %), because xbgr and xop draw first in both
decks. `mult` enters the kit only in the mismatch terms, so raising it on chosen instances
(× 10⁶) removes their share without moving anyone's draw. Over 40 seeds at ss_cold:

| case | σ(full scale) |
|---|---|
| reference + op-amp as drawn | 2.49 % |
| ideal op-amp | 1.73 % |
| ideal op-amp, XMA1/XMB1 without mismatch | 0.33 % (resistors, the rest) |
| ideal op-amp, cascodes, bipolars, VBC circuit or resistors without mismatch | 1.70 to 1.75 % (no share) |
| op-amp offset alone, in the loop | 1.45 mV σ: input pair 0.84 mV, load mirror XM3/XM4 1.1 mV |

**Cause.** The loop holds V_A = V_B, so R1 and R2 carry equal currents and a mirror error
ε_A, ε_B of the two 32-cell branches lands wholly on the bipolars. With R0·I_Q = V_T·ln N
the unit current K (what the array copies) moves by

    dK/K = −ε_B − (ε_B − ε_A) / ln N

ε_B once as the copy error of the branch that sets K, and the A/B difference once more
through V_T·ln(I_Q1/I_Q2), divided by ln N. It does not depend on the bipolars' share of
the branch current (R0·I_Q scales with I_Q). Simulated at ss_cold, N = 8 (1 mV on one
branch gate): −0.86 %/mV for A, +2.31 %/mV for B, ratio 2.7 against 3.1 from the formula;
with σ(V_th) of a branch 0.60 mV that is 1.5 % from the branches. The op-amp's offset
reaches full scale through (1 + R1/R0)/α: −1.17 %/mV, 1.7 % at 1.45 mV.

**What did not work.**
- Stacks of the unit source (2 in series × 2 in parallel, 4× the area, same W/L) for
  XMA1/XMB1: σ from the branches 1.73 → 0.96 % (3 × 3: 0.60 %), but in the kit's model a
  stack's current against one W1L3 source moves by −260 ppm/K (+2.6 % at −40 °C, +0.6 % at
  27 °C, −0.8 % at 85 °C, the same at tt, ss and ff, not a V_SD effect), and
  `ref_tc` went from 20 to 260 ppm/K. The array's sources are single W1L3 devices, so the
  branches have to be too.
- A larger op-amp input pair and load mirror: pair W 64 L 16 with a 3 × 3 stacked load
  takes the offset from 1.45 to 0.71 mV, but phase margin falls from 71° to 35° at
  ff_hot (the pair's gates on the taps, the load's gates on D1); a larger Cc restores the
  margin and slows `ref_settle` to 5.4 to 6.2 µs (limit 5). The best variant within every row
  (load as 2 × 2 stacks) gave 1.07 mV with 63.6° and 4.91 µs: too close to both limits.
- More cells per branch: the power budget (reference branches ≤ 16 µA at tt, 14.0 now) has no
  room for more.

**Fix.** Q2 from 8 to 24 cells (5 × 5 common centroid, Q1 in the middle), R0 from l = 98.1
to l = 150 (34.9 kΩ, R1/R0 = 6.30, n = 6.30 · ln 24 = 20.0, as before). ln 24 / ln 8 = 1.53
divides the A/B term, and R1/R0 falls from 9.6 to 6.3 for the same n, so the op-amp's
offset counts 0.69 times as much. Operating point, currents, taps and CM are unchanged
(V_A = V_EB of Q1 at the same current). R0's length was found with `ref_tc`: l = 145, 150,
152 gave 57, 20, 25 ppm/K at ss_cold.

**Result.** Reference alone (the small deck, 40 seeds): 1.49 % with an ideal op-amp, 1.69 %
with dac8_opamp. `mc` at ss_cold, 40 seeds (`make mc SEEDS=40`, 2026-12-22): mean 0.7986 V, σ 1.72 %,
0.7734 to 0.8285 V, every sample within 0.76 to 0.84 V.

**Second failure on the way: phase margin 60.7°.** With R0 1.5 times larger the core turns a
change of VBP into 1.4 times more V_B − V_A, so the loop's unity gain rose from 0.68 to
0.97 MHz (ff_hot, −40 °C) and `ref_loop_phase_margin` fell from 70.9° to 60.7° (limit 60).
Fix: Cc from 2 × 30 × 30 to 2 × 30 × 36 µm MIM (3.6 → 4.3 pF): 68.2° at ff_hot, `ref_settle`
3.90 µs at ss_cold (5.0 pF gave 73.7° and 4.18 µs). Every reference row and `drift` met again
(block benches, 2026-12-22); a DC change, so the mc figures above stand (rerun: the same).

**Open.** The op-amp's offset (1.45 mV σ in the loop at ss_cold, the load mirror's 1.1 mV
first) is now about 0.8 % of full scale, next to 1.5 % from the branches. `ref_start` offsets
the op-amp by ±2.04 mV, three times the input pair's σ alone; the op-amp's 3σ as drawn is
about 4.4 mV. At ±4.4 mV the reference still lands on the right state at ss_cold and ff_hot
(a startup run of 2026-12-22 at that offset), and the offset moves full scale by ∓3.5 %.
