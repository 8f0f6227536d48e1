# dac8_opamp: phase margin lost with a smaller Miller capacitor

**Seen.** To speed start-up, Cc 3.6 -> 1.8 pF (R_Z 48 kOhm): phase margin fell to 39 deg
(ff, -40 C) and 52 deg (ss, -40 C); limit 60.

**Cause.** The second pole is gm5*Cc/(C_X*C_L + Cc*(C_X + C_L)): the gate of XM5 on X
(about 1 pF) matters once Cc is small, so halving Cc nearly doubled the unity-gain
frequency without moving the second pole. The core itself adds only 12 deg at 1 MHz.

**Fix.** Back to 3.6 pF with R_Z = 29 kOhm (zero in the left half plane near 3 MHz):
71 to 77 deg; start-up speed came from the bias and start-up fixes instead.
