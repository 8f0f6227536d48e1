# array_dc: no knee found at ff, 1.98 V, -40 C

**Seen.** `signoff sim signoff/crossings.toml array_dc --corner ff_cold_hiv` at 98ec5aa,
2026-12-23: the measure vknee found no crossing, so none of the bench's four rows
(array_rout, array_headroom, array_cout, array_knee) was measured there.

**Cause.** The bench, not the design. The knee sweep of V_OUT ended at 1.6 V, and at
1.98 V the full-scale current first falls 0.1 % at 1.605 V.

**Fix.** The sweep runs from 0.8 V up to the corner's VDD, so the knee is inside it at every
corner. At ff_cold_hiv the knee is now 804.6 mV above 0.8 V (limit 50).
