# dac8_bgr: the thesis' n = 23 gives 200 ppm/C here

**Seen.** `ref_tc` with R1/R0 = 11 (n = 22.9, the figure of the thesis "Contributions to
the design of a digital-to-analog converter in CMOS technology", section 2.1): box drift
of V_EB + n V_T 200 ppm/C, rising with temperature.

**Cause.** The kit's pnp_05v5 at 2.4 uA, with a PTAT emitter current, has dV_EB/dT of
about -1.73 mV/K, so first-order cancellation needs n = 1.73/0.0862 = 20.

**Fix.** R0 one longer unit (l = 98.1) against 11 units of l = 85.55: R1/R0 = 9.61,
n = 20.0, the ends of -40..85 C equal. Drift 17.3 to 17.9 ppm/C (curvature, budget 30).
I_ref 5.577 uA at tt.
