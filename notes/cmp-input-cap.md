# dac8_cmp: 43 to 45 fF on each input against 30 fF

**Seen.** `cmp_timing` (cin_ff, AC current into INP at 1 MHz, INN held, latch in reset):
43.2 fF at tt, 42.8 ss_cold, 44.7 ss_hot, 45.3 ff_hot, against the CAL-node share of
30 fF. Offset sigma over 40 samples 3.33 to 3.47 mV against 3.75, so the pair
(lvt PMOS 40/0.64, 25.6 um^2, 3.05 mV of the total) could not simply shrink: at
1.7 fF/um^2, 30 fF needs 0.65 of the area, and the pair alone would be
3.05 / sqrt(0.65) = 3.8 mV.

**Cause.** Device capacitances of the input transistor at the tt operating point (BSIM4
`cgg`, `cgs`, `cgb`, `cgd` of xm1p): Cgg 45.5 fF, of it Cgb 32.6 fF (the pair sits in weak
inversion, so most of the gate charge images in the depletion layer, that is the well),
Cgs 12.9 fF, intrinsic Cgd about 0. With the well at VDD, Cgb counts whole; the tail
node S1 moves by 1/(2n) = 0.415 of a differential input, so Cgs counts 0.585 of itself
(7.5 fF). That leaves about 3 fF for the overlap Cgd times (1 + A1/2) = 3.2, the Miller
part: a cascode or a lower-gain first stage could save at most those 2 to 3 fF.

**What was tried.**
1. Well tied to S1 (Cgb and Cgs both follow half the input): 35.5 fF at tt, because with
   no reverse body bias the depletion layer thins and Cgg rises to 62 fF (Cgb 42); and
   at ff_hot the pair's V_SG falls to 0.28 V: near the edge of saturation at 0.22 V
   (stage gain 1.9, input 51 fF through the Miller part), out of it at 0.02 V (total
   gain 0.86).
2. Well tied to S1, smaller pair (20.5 um^2), lower first-stage load (R1 45 to 65 um
   long), stage 2 twice as wide: 24 to 28 fF at tt, ss_cold, ss_hot, but at ff_hot the
   pair still left saturation at 0.02 V (gain at the low CM end 3.1 to 4.1) and the
   input was 33 to 35 fF.
3. Well on its own node W, a diode (lvt PMOS) above S1: the diode's V_SG is largest at
   ss_cold, where W then hit the header (W pinned near VDD, 40 fF at ss_cold).
4. Kept: well W = V(S1) + I(MW) x RW, a resistor fed by a mirror of the bias current.
   V_R tracks I_B: 0.43 V at ss_cold (headroom for MW up to V(in) = 0.35 V), 0.62 tt,
   0.80 V at ff_hot, where the body effect then adds the V_SG the low CM end needs
   (0.28 -> 0.40 V). The reverse bias lowers Cgb per area (1.40 against 1.63 fF/um^2
   with the well at S1), and Cgs and Cgb both count 1 - 0.47 of themselves: at tt
   Cgg 40.2 fF (Cgb 30.5, Cgs 9.7) gives 21.3 fF, plus about 3 fF of overlap and
   Miller, 24.5 fF measured. Pair 34/0.64 (21.8 um^2, 3.3 mV), about 2.9 uA a side;
   R1 115 um (0.22 V at tt) for a stage gain of 2.8 to 3.6; stage 2 pair 96/0.5
   (48 um^2) so its 2.2 mV divided by the lower stage-1 gain stays under 0.85 mV.

**Fix, figures.** cin_ff 23.4 (ss_cold), 24.5 (tt), 25.5 (ss_hot), 27.0 fF (ff_hot);
25 to 28 fF at V(in) = 0.35 V. Gain 13.8 to 17.6 at 0.22 V, at least 11.4 at the CM
ends (ff_hot, 0.02 V). Noise 0.11 to 0.15 mV. Offset sigma over 40 samples (default
seeds): 2.80 mV at tt, 3.01 at ss_cold, 2.94 at ss_hot; another draw at ss_cold
(`--seed 7`) 3.04. By the area law the pair alone is 3.30 mV and stage 2, R1 and the
latch add about 1 mV in quadrature, so expect about 3.4 mV for other draws: the 40
samples here drew the pair low (3.09 mV over seeds 70001..70040, from the operating
points). Delay 0.9 to 2.0 ns, on current 9.9 to 20.6 uA, off 1.3 to 3.9 nA. The
`calnode` residue at ss_hot is 0.0011 LSB (0.0031 before, review R7).

**Also met.** `cmp_timing` at the default reltol decided some +-1 mV inputs wrongly at
ss_cold (delay_ns 601, enable_ns 2050) while the preamp output before each edge was an
exact +-13 mV; with `option reltol=1e-4` (as `cmp_offset` already had,
notes/cmp-sim-accuracy.md) every decision is right, and the first design's 250 ns
enable time at ss_cold was the same artefact (50 ns now). The bench now sets it.

**Left open.** The well's time constant (RW about 165 kOhm against about 60 fF of
junctions and well) is about 10 ns: a fast step on a CAL node sees a little more than
the 1 MHz figure for the first few ns. The `calnode` residue covers that once run on the
extracted array (review R7). CWELL (20 fF) is an estimate until the layout exists.
