# dac8_bgr: VBC's power-down pull-up leaked into VBC at ff_hot

**Seen.** `signoff sim signoff/dac8.toml ref_opamp --corner ff_hot` with the netlists of 930dbcb
(2026-12-23): ref_unit_m1_headroom 76.7 mV against 84.5 mV before
the power-down devices (9022317), and ref_vbc_sink 564.9 mV against 555.2 mV. Every other
reference row moved by less than 1 %.

**Cause.** The pull-up XPC, which takes VBC to VDD in power-down, was drawn W = 4 L = 0.15.
Its off-state leakage at ff and 85 C flows into VBC, which R_C (240 kOhm) holds, so VBC rose
by about 8 mV and took as much from the units' M1.

**Fix.** XPC W = 2 L = 0.5: ref_unit_m1_headroom 84.47 mV and ref_vbc_sink 555.23 mV at ff_hot
(`signoff sim signoff/dac8.toml ref_opamp --corner ff_hot`, ab66e28, 2026-12-23).
