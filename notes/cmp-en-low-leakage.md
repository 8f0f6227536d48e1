# dac8_cmp: 250 nA with EN low at ff_hot

**Seen.** `cmp_timing`, supply current with EN low and the clock running: 1.7 nA at tt,
0.5 nA at ss_cold, 4.4 nA at ss_hot, 252 nA at ff_hot (limit 10 nA).

**Cause.** Two kinds of leakage, found from the device currents of an `.op` with EN low:
pfet_01v8 at L = 0.15 leaks about 52 nA per µm at ff, 1.98 V, 85 °C (0.13 nA at
L = 0.2, 0.3 nA at tt), and every logic gate, the latch tail switch and the output
buffer had one such device off; and lvt PMOS at V_SG = 0 leaks about 400 nA per µm there,
so the bias mirror and tails, held off only by their gate at VDD, were a second path
once the first was closed.

**Fix.** Every pfet_01v8 of the comparator (and of the driver row) at L = 0.2; a
regular-V_th header switch (pfet_01v8 8/0.2, gate ENB) in series with the lvt bias
diode and both tails, whose gate line is pulled to VDD, above the header's output.
