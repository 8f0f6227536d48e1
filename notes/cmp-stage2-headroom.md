# dac8_cmp: preamp gain 7.1 at fs_hot against 10

**Seen.** `cmp_noise` at the crossings of f716d9d: gain 7.1 at fs_hot (fs, 1.62 V, 85 °C,
res high), 3.9 at the low input common mode there (0.02 V), 8.9 and 9.4 at ff/1.62 V/85 °C,
6.7 at the high input common mode at fs_hot. Stage 1 still gave 3.2 (3.3 at tt), so
stage 2 had fallen from 5.3 to about 2.3.

**Cause.** Stage 2 was an lvt pair with its gates at stage 1's output level (0.24 V at
fs_hot) and its drains at 0.43 V. Hot and with slow PMOS the lvt pair needs only 0.28 V of
V_SG, so its source sat at 0.51 V and the pair had 85 mV of V_SD against 66 mV of V_DSsat
(gds 15 µS against gm 48 µS). At 0.02 V input common mode stage 1 was at its edge too
(91 mV of V_SD against 85 mV). The 27.5 µA that the bench printed at fs_hot was not the
preamp: `.op` had left the SR hold midway, which draws about 15 µA.

**Fix.**
1. Stage 2 pair as regular-V_th pfet_01v8, 48/0.5 (24 µm², 1.7 mV of σ(ΔV_th), less than
   the lvt pair's 2.2): its V_SG of 0.7 to 0.9 V puts its source that far above stage 1's
   level, so the pair keeps 0.6 V or more of V_SD at every corner and crossing.
2. Stage 1 loads 100 µm instead of 115 (65 kΩ): stage 1's level at fs_hot falls from
   0.24 to 0.21 V, so its pair stays saturated at 0.02 V input.
3. Stage 2 loads 150 µm instead of 134.6 (140 kΩ), since the gain of a weak-inversion
   stage is about its level over n·V_T: 0.28 to 0.56 V at the latch inputs.

Least gain after the fix, over the four corners and six crossings: 12.8 (sf_cold, 0.45 V
input), 13.9 at fs_hot (0.02 V input). Input capacitance, delay, noise, offset and on
current stayed within their rows.
