# Flow: with PD high and CLK running the logic draws 7.4 uA, not 1

**Seen.** `signoff sim signoff/dac8.toml logic_flow --corner tt --samples 0 -j 2` on
52ce613 (2026-12-23) read the logic's current in power-down at tt, 1.8 V, 25 C, from
flow/power.tcl with pd held high: 7.447 uA (13.40 uW) with CLK running at 10 MHz, against
the row `logic_pd_power` of 1 uA. With CLK stopped as well (the report's leakage column)
it read 0.010 uA, so `logic_pd_leakage` is met. The same run met every other row of the
flow: setup slack 20.961 ns and hold slack 0.105 ns with the 5 % derate, no violations,
0 failures of the logic bench on 6_final.v, and 12.38 uA after READY with the code held
(logic_power, up from 9.11 uA before the root gate).

**Cause.** The root clock gate stops every register but the four synchronisers, and the
instance report (power_pd/power_instances.rpt of that run) shows what still runs:

| Cells on the ungated clock | Count | Power |
|---|---|---|
| delay buffers of the tree builder's latency balance (clkbuf_4) | 13 | 7.56 uW |
| clock tree buffers up to the root gate and the synchronisers | 6 | 3.9 uW |
| synchronisers rst_meta, rst_sync, pd_meta, pd_sync (dfrtp_1, dfrtp_4, dfstp_1) | 4 | 1.62 uW |
| the root gate u_rootgate (dlclkp_1) | 1 | 0.26 uW |

The tree builder delays the ungated branch to match the latency of the two gated
levels behind it ("Balancing latency for clock clk: inserted 18 delay buffers" in the
flow's log), and those buffers toggle whenever CLK runs.

**Left.** The four synchronisers alone draw 0.90 uA at 10 MHz. So the 1 uA bound can't
be met with CLK running, however the tree is built. Taking the delay buffers off the
ungated branch (with hold repaired on the reset nets instead) would save about 4.2 uA. The
host can stop CLK during power-down, which leaves 0.010 uA. The row and its bound are
left as the first cut set them, and the row is reported as missed.
