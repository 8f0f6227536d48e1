# dac8_opamp: gain at fs, 85 C and tail headroom at sf, -40 C

**Seen.** `make crossings BENCHES=ref_opamp` at 98ec5aa, 2026-12-23: DC gain 76.7 dB at
fs_hot (85 C; limit 80) and op-amp headroom 99.0 mV at sf_cold (limit 100), the tail XMT.
Every other row held at the ten corners and crossings.

**Cause.** The lvt pair's V_SG spans 0.27 V (fs, 85 C) to 0.75 V (sf, -40 C), far more than
the tap's common mode (0.49 to 0.67 V). At fs, 85 C the pair's drains sat at the load's V_GS
(0.54 V) only 0.22 V below T, and its gm/gds fell from 230 at 55 C to 86. At sf, -40 C T sat
at 1.42 V, leaving the tail 0.20 V against a Vdsat of 0.10 V (W/L = 1).

**Fix.** The pair's n-well goes from T to VDD. Its body effect grows with V_SB, which is
0.86 V at fs, 85 C and 0.2 V at sf, -40 C, so the drains get 0.34 V at the hot corner and
the cold corner loses little. The pair goes to W 48 L 6 (W/L 8), which lowers V_SG at
-40 C, and every PMOS source (bias mirror, tail, XM6) to W 6 L 1.5 (W/L 4, Vdsat 0.06 V).
Gain is now at least 83.1 dB and headroom at least 130.6 mV at all ten corners.

| Attempt | Least gain | Least headroom | Least phase margin | ref_settle, ss_cold |
|---|---|---|---|---|
| PMOS sources W 4 L 2, well at T | 76.3 dB (fs_hot) | 123.7 mV | 67.6 deg | |
| well at VDD, sources W 8 L 2, pair W 32 L 8 | 83.2 dB | 100.3 mV (sf_cold) | 66.4 deg | |
| well at VDD, sources W 8 L 2, pair W 64 L 8 | 84.6 dB | 127.7 mV | 57.2 deg (ff_hot_lowv) | |
| well at VDD, sources W 8 L 2, pair W 48 L 6 | 83.9 dB | 130.8 mV | 64.7 deg | 4.17 us |
| well at VDD, sources W 4 L 1, pair W 48 L 6 | 82.0 dB | 128.7 mV | 65.1 deg | 2.82 us |
| well at VDD, sources W 6 L 1.5, pair W 48 L 6 | 83.1 dB | 130.6 mV | 64.9 deg | 3.39 us |

The W 64 pair's gate capacitance on the taps cost the phase margin. The PMOS sources' gate
area on PB sets how fast the bias wakes (`ref-startup-slow.md`), so L = 1.5 was taken: 90
um^2 on PB against 40 before and 160 at L = 2, and ref_settle at ss_cold 3.39 us against
3.94 before (limit 5).
