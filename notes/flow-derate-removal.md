# Flow: reset removal failed at the slow corner once derated

**Seen.** The layout of `signoff sim signoff/dac8.toml logic_flow -j 2` at 98ec5aa
(2026-12-23), routed without a derate, read setup 20.115 ns and hold 0.112 ns. Timed again
by flow/sta_corner.tcl with the 5 % derate (early 0.95, late 1.05), it read hold -0.166 ns
at ss_n40C_1v60 with 50 violating endpoints, and 0.013 ns at ff_n40C_1v95. Setup fell to
19.43 ns at the slow corner.

**Cause.** Every failing check was a removal check, rst_sync to the RESET_B pins of the
registers behind the sequencer's clock gate. rst_sync sits on the clk branch, whose clock
arrives 0.44 ns ahead of the gated branch's leaves, and its path (1.6 ns through a buf_12
of fanout 66) is mostly cell delay. The early derate takes 5 % off the launch clock and that
path and the late derate adds 5 % to the capture clock, so about 0.3 ns is lost. Only the
port is common to both clock paths, so reconvergence pessimism removal gives nothing back.

**Fix.** The derate is set in flow/constraint.sdc, so the flow's own repairs time against
it (every step's SDC keeps it, and the bench checks 6_final.sdc). The repair after the
clock tree found 45 hold endpoints and inserted 31 hold buffers. The run at 93cc726
(2026-12-23) reads setup 19.567 ns and hold 0.198 ns at the slow corner, setup 26.876 ns and
hold 0.125 ns at the fast one, with no violations.
