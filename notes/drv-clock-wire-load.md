# dac8_drv: clock current at its budget once the wire loads were added

**Seen.** `drv_timing` at tt with the row's estimated wire loads (7.5 fF on each of the
internal clock lines CK and CKB, for 75 µm along the row) and CLK through a clkbuf_2:
i_clock_ua 1.985 against the row's 2 µA at 10 MHz (1.72 without the wire).

**Cause.** CK and CKB each swing once a cycle from the row's supply: 15 fF more is
15 fF × 1.8 V × 10 MHz = 0.27 µA. The 4x drivers' own drains and their crossover current
were a further part of the figure.

**Fix.** The CK and CKB drivers at 3x (nfet 1.26, pfet 2.52) instead of 4x: 1.88 µA, with
the same move time (2.82 ns at tt), skew and make-before-break margin, because the switch
lines' timing is set by the line drivers, not by the clock's edge.
