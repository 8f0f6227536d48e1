# OUT capacitance over 100 fF at ff, 1.62 V, 85 C

**Seen.** `make crossings BENCHES="ref_start ref_opamp ref_tc array_dc drift"` at 76a2ac6,
2026-12-23: array_cout 102.5 fF at ff_hot_lowv (limit 100; 98.4 fF at ff_hot_rhigh and
fs_hot). It was there before the reference's changes: 103.3 fF at 98ec5aa.

**Cause.** Part of what the row reads on OUT is the cells' current moving with OUT through
VBC: the cascodes' gate overlap couples OUT to VBC, and VBC is held only by its 2 pF
decoupling device and R_C (240 kOhm). Doubling that device takes 5.4 fF off the figure at
ff_hot_lowv.

**Fix.** The VBC decoupling device in dac8_bgr goes from 2 to 4 pF (m=4 mult=4): array_cout
at ff_hot_lowv 97.1 fF. VBC's time constant doubles to 1 us, and ref_settle at ss_cold goes
from 3.39 to 3.75 us (limit 5).
