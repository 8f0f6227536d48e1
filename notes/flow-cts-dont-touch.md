# Flow: the clock tree builder refused the dont_touch clock gate

**Seen.** The first flow run (flow/config.mk, build/flow) stopped in clock tree synthesis:
`[ERROR ODB-0370] Attempt to disconnect term CLK of dont_touch instance u_clkgate.u_icg`.

**Cause.** The clock gate's cell (sky130_fd_sc_hd__dlclkp_1 in flow/dac8_clkgate_hd.v)
was marked dont_touch from the floorplan on, so that sizing and buffering leave it as it
is. The tree builder must reconnect the gate's CLK pin to a tree buffer, which a
dont_touch instance refuses.

**Fix.** flow/icg_keep.tcl marks the gate dont_touch at the floorplan, PRE_CTS_TCL
(flow/pre_cts.tcl) lifts the mark for the tree builder alone, and POST_CTS_TCL
(flow/post_cts.tcl) marks it again before the timing repair that cts.tcl would have run
(SKIP_CTS_REPAIR_TIMING = 1; post_cts.tcl runs repair_timing_helper and
detailed_placement itself). The flow logs each step ("dac8: clock gate ...").
