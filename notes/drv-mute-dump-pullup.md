# dac8_drv: DUMP line with MUTE rose late on a side change at ss_cold

**Seen.** With MUTE in the row (`signoff sim signoff/dac8.toml drv_timing --corner
ss_cold,ss_hot,ff_hot --samples 0 -j 2`, 2026-12-23, the netlist of c225967 with the
DUMP line's series pull-ups at L = 0.4): `skew_ns` 0.918 at ss_cold against the row's 1 ns,
where the last sign-off run of the row before MUTE (CI-52cb945) gave 0.791. The late line
was a DUMP line turning off on a DUMP to OUT change (unit 1 at the 500 ns edge, 3.18 ns
after the edge, against 2.26 ns for the earliest rise at that edge).

**Cause.** The DUMP line became an OAI (low when cal is 0 and the side is 0 or MUTE is
high). Its pull-up for a side change is the side bit's PMOS in series with MUTE's. Two
0.42/0.4 devices in series pulled up more slowly than the single 0.42/0.8 device of the
NAND they replaced, and this path already starts an inverter late (the side complement).

**Fix.** Both series devices at L = 0.35: `skew_ns` 0.748 at ss_cold, `overlap_ns` 0.148
at ff_hot (`signoff sim signoff/dac8.toml drv_timing --corner ss_cold,ff_hot --samples 0
-j 2`, 2026-12-23, the netlist committed as c225967).
