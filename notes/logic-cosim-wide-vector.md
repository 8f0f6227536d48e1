# d_cosim: output bits 32 and up alias bits 0 and up

**Seen.** The first `rtl/dac8_cosim.sv` had one output vector `dout[46:0]`. In the
ngspice smoke deck of `tools/logic_sim.py` the routes below bit 32 were right, but
cmp_en rose on edge 161 instead of 65 and ready on edge 185 instead of 325; route[39]
followed route[7].

**Cause.** ngspice's Verilator shim (`scripts/src/verilator_shim.cpp`, installed with
vlnggen) reads and writes port bits with `topp->port & (1 << i)`: an `int` shift, so for
i >= 32 it reads bit i mod 32 (x86 masks the count). Ports wider than 32 bits are not
usable, inputs or outputs.

**Fix.** Two output vectors of 17 to 31 bits, `dout_a[22:0]` = {ready, cmp_en, sub,
route[39:24]} and `dout_b[23:0]` = route[23:0]. vlnggen lists ports in the order of
Verilator's header, which groups them by storage size (8, 16, 32, 64 bits) and keeps
declaration order inside a group; both vectors are in the 32-bit group and declared (and
named) in mapping order, so the flat node list is still {ready, cmp_en, sub[4:0],
route[39:0]}, MSB first. The smoke deck now checks bits on both sides of the split
(route[39:38], [25:22], [10:8], [1:0], sub, cmp_en, ready) at known edges.
