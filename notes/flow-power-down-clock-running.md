# Flow: with PD high and CLK running the logic drew 7.4 uA, not 1

**Seen.** `signoff sim signoff/dac8.toml logic_flow --corner tt --samples 0 -j 2` on
52ce613 (2026-12-23) read the logic's current in power-down at tt, 1.8 V, 25 C, from
flow/power.tcl with pd held high: 7.447 uA (13.40 uW) with CLK running at 10 MHz, against
the row `logic_pd_power` of 1 uA. With CLK stopped as well (the report's leakage column)
it read 0.010 uA. The same run met every other row of the flow: setup slack 20.961 ns and
hold slack 0.105 ns with the 5 % derate, no violations, 0 failures of the logic bench on
6_final.v, and 12.38 uA after READY with the code held (logic_power).

**Cause.** The root clock gate stops every register but the four synchronisers, and the
instance report (power_pd/power_instances.rpt of that run) showed what still ran:

| Cells on the ungated clock | Count | Power |
|---|---|---|
| delay buffers of the tree builder's latency balance (clkbuf_4) | 13 | 7.56 uW |
| clock tree buffers up to the root gate and the synchronisers | 6 | 3.9 uW |
| synchronisers rst_meta, rst_sync, pd_meta, pd_sync | 4 | 1.62 uW |
| the root gate u_rootgate (dlclkp_1) | 1 | 0.26 uW |

The tree builder delayed the ungated branch to match the latency of the two gated levels
behind it ("Balancing latency for clock clk: inserted 18 delay buffers" in the CTS log;
the other 5 sat on cclk and ran after READY too).

**Fix.** flow/config.mk builds the clock trees on the three gates' outputs alone
(`-clk_nets {cclk gclk rclk}`) and without the latency balance (`-no_insertion_delay`);
flow/pre_cts.tcl checks that the named nets are the gates' GCLK nets. The clk port now
drives the root gate and the four synchronisers directly, with no buffer. The gated
registers' clock then arrives up to 1.48 ns after the synchronisers'
(report_clock_latency at tt on the 612489b run's 6_final.odb and 6_final.spef), and the
hold repair after CTS fixed that skew with 27 buffers (48 before) on run_n, rst_sync,
pd_sync, the code inputs and a few route_d nets, every one of which holds still in
power-down. `-delay_buffer_derate` does not remove the balance
(notes/flow-power-clock-tree.md), and `set_cts_config -skip_nets clk` skipped every tree,
gated branches included (tried on the placed design of 52ce613).

The same bench on 612489b (2026-12-23, flow 6.5 minutes) read:

| Figure | 52ce613 | 612489b |
|---|---|---|
| power-down, CLK running (power_pd_ua) | 7.447 uA | 1.076 uA |
| power-down, CLK stopped (power_pd_stopped_ua) | 0.010 uA | 0.009 uA |
| after READY, code held (power_ua) | 12.38 uA | 5.03 uA |
| after READY, random code (power_code_random_ua) | 36.8 uA | 27.85 uA |
| setup slack, both corners, derated | 20.961 ns | 20.679 ns |
| hold slack, both corners, derated | 0.105 ns | 0.098 ns |
| violations | 0 | 0 |
| logic bench on 6_final.v (gl_failures) | 0 | 0 |

With the synchronisers' outputs held after READY as well
(notes/flow-power-synchroniser-activity.md), the bench on b2b21bd (2026-12-23) read 3.12
uA after READY with the code held, and the same power-down figures, slacks, violations
and gate-level result.

**Left.** The 1.076 uA in power-down with CLK running is made of the synchronisers' clock
pins (rst_meta 0.415 uW, rst_sync 0.413 uW, pd_meta 0.410 uW, pd_sync 0.407 uW, so 0.914
uA), the root gate's latch (0.265 uW, 0.147 uA), leakage (0.009 uA) and the switching
that OpenSTA gives the two tie cells at the synchronisers' D inputs (0.005 uA), which are
constant. The row `logic_pd_power` (1 uA) is still missed by 0.076 uA. The report leaves
out the clk port's own net, which has no driving cell in the block: 20.6 fF (11.8 fF of
pins, 8.9 fF of wire; report_net at tt on the 612489b run's 6_final.spef), so whatever
drives CLK spends C V^2 f = 0.67 uW (0.37 uA at 1.8 V) on it at 10 MHz.

Clocking rst_meta and rst_sync from the root gate's output would take off about 0.46 uA
(to about 0.61 uA). It was not done, because the figure is already within the 1.5 uA or
so that the chip's 2 uA leaves the logic next to the analog part, and it would change the
behaviour: an RST_N released during power-down would then be synchronised only after PD
falls.
