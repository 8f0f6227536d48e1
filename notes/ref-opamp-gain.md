# dac8_opamp: DC gain below 80 dB at the corner extremes

**Seen.** `ref_opamp`: gain 78.1 dB at ss, -40 C and 77.1 dB at ff, 85 C (limit 80 at
every corner and temperature); lvt NMOS loads W=4 L=4, pair W=24 L=4.

**Cause.** nfet_01v8_lvt has a poor intrinsic gain here (gm/gds about 150 even at L=8),
and it is the largest gds in both stages. At ff, 85 C the pair (CM 0.47 V) was also at
its knee: V_SD 0.29 V against Vdsat 0.12 V, gm/gds 170 instead of 420.

**Fix.** Loads and XM5 in nfet_01v8 W=8 L=4 (gm/gds about 250, V_GS still low enough for
the pair's V_SD at ff_hot); pair W=32 L=8. Tail and PMOS sources at W/L = 1 so the tail
keeps 146 mV beyond Vdsat at ss_cold. Gain now 82.7 to 88.6 dB.
