# dac8_drv: skew 1.12 ns at ss/1.62 V/−40 °C once the wire loads were added

**Seen.** `drv_timing` at the crossings, with the row's estimated wire loads (1.5 fF on
each unit's switch line, 5 fF on each sub-DAC line) and the route lines through buf_2:
skew_ns 1.121 at ss_cold_rlow and 1.060 at sf_cold, against 1 ns.

**Cause.** The skew is set by the switch that turns off: its line rises through the
NAND's weak PMOS (0.42/1), through one device when one input falls and through both when
both fall (a two-bit route change). At ss_cold that rise took 0.6 to 1.6 ns beyond the
line's fall, and the extra wire stretched it further. The sub-DAC lines, with 10 fF in all
against 6.5 fF on a unit line, rose last (SSA3 off 4.04 ns after the edge, the units at
2.9 to 3.3 ns).

**Fix.** Pull-up L = 0.8 on the unit lines' NAND and inverter, and a sub-DAC variant of
both with L = 0.52, scaled to its load so that its rise matches the units'. Skew 0.79 ns at
ss_cold_rlow and 0.76 at sf_cold; the make-before-break margin is 0.15 ns at ff_hot and
ff_cold_hiv, the least (0.21 ns before).
