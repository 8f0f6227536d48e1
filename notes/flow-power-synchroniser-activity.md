# Flow: the power after READY counted a run_n tree that cannot switch

**Seen.** `signoff sim signoff/dac8.toml logic_flow --corner tt --samples 0 -j 2` on
612489b (2026-12-23) read 5.03 uA after READY with the code held (logic_power). Its
instance report (power_0/power_instances.rpt) showed the buffers of the run_n tree
(place356 to place362 and the hold buffer hold373, a buf_16) switching, about 3.4 uW in
all, although rst_n is held high and pd low in that state, so run_n cannot move.

**Cause.** flow/power.tcl pinned the synchronisers' outputs only in power-down. After
READY OpenSTA gave rst_meta, rst_sync, pd_meta and pd_sync the activity it propagates
through a register by default (1e6 transitions a second, duty 0.5), and that activity ran
through run_n into its buffer tree. The earlier figures of logic_power carry the same
error (52ce613 shows the same buffers switching).

**Fix.** flow/power.tcl holds the synchronisers' outputs in both states: the registers on
the clk port, which must be exactly four, with rst_meta and rst_sync at 1 and pd_meta and
pd_sync at the pd level set. The same bench on b2b21bd (2026-12-23) read 3.12 uA after
READY with the code held, 26.05 uA with a random code every cycle and 35.64 uA with every
code bit toggling, and the power-down figures did not change (1.076 uA with CLK running,
0.009 uA with it stopped).

After READY with the code held, what runs is the cclk tree (clkbuf_0_cclk,
clkbuf_1_0__f_cclk, clkbuf_1_1__f_cclk, 2.86 uW), the four synchronisers (1.65 uW), the
root gate (0.58 uW) and the two inner gates' clock pins (0.51 uW).
