# dac8_bgr / dac8_opamp: reference start-up too slow at ss_cold

**Seen.** `ref_start`, first cut, 1 us VDD ramp: settle_us = 5.7 at tt with 3.5 pF from
VBP to ground (VBP lagged VDD, the mirror carried 88 uA, VBP stuck near 0.35 V for 3 us),
and still 5.1 at ss_cold with the load to VDD (limit 5).

**Cause.** Four slow things in series. (1) The op-amp's beta-multiplier bias woke ~2.5 us
after VDD: a 0.09 uA leak charging large bias gates (PB node 160 um^2). (2) The start-up's
always-on sources (six W=0.42 L=20 pfets in series) are distributed RC lines: V_TH did not
exist until 2 us after VDD at ss_cold, so nothing was injected. (3) With no current VBC sat
near VDD - |Vtp|, so the cascodes blocked the mirror until the VBC sink (fed from VBP)
conducted. (4) VBP then slews at I_tail/Cc, about 0.3 V/us.

**Fix.** The bench's VBP load goes to VDD (it is the units' gate-to-source capacitance; to
ground it still settles in 3.9 us). Bias gates cut to W*L = 4 um^2 and the leak to three
pfets in series. Start-up sources three in series (0.36 uA at tt, within 0.5). XSV pulls
VBC down while the start-up is on. Now 1.9 to 3.9 us (ss_cold). A smaller Cc for more
slew was tried and dropped: see `ref-opamp-phase.md`.
