# logic_sim: the power-down cases and the changes they catch

The bench drives PD at every phase of the timeline, with CLK stopped, with RST_N pulsed
during it, and toggling faster than the wake wait (rtl/tb/dac8_logic_tb.sv, checks pd,
pdgate and wake). Each change below was applied to a copy of the tree at 52ce613 and
`python3 tools/logic_sim.py` run on it (2026-12-23, the directed sets and 240 random ones).
Every one was caught.

| Change | Failures | Checks |
|---|---|---|
| kept-order flag cleared on the gated clock (`tests/cases/fault_pd_reset_keeps_order.patch`) | 187 | timeline, sar, ready, gate, preready, decode; lint |
| root gate enable tied to 1 (`--no-cosim`) | 248 | pdgate |
| route register reset by rst_sync alone, not by pd (`--no-cosim`) | 494 | pd, wake, timeline |
| kept order never applied, so every wake recalibrates (`--no-cosim`) | 397 | wake, gate; lint |
| ties to the highest index (`tests/cases/fault_ties_to_highest.patch`) | 640 | decode, preready, wake; cosim |
| route register on the gated clock (`tests/cases/fault_clock_gate_code_path.patch`) | 412 | decode, wake; cosim; lint |

The same tree without a change gave 0 failures (`signoff sim signoff/dac8.toml logic_sim
--corner tt --samples 0 -j 2`, 52ce613, 2026-12-23, 38.6 s), and 0 on the flow's
6_final.v in the logic_flow run of the same commit.

With the flow's clock trees changed (612489b, RTL as at 52ce613), the three patches of
signoff/blocks/logic.toml were applied again to copies of that tree and
`python3 tools/logic_sim.py` run on each (2026-12-23): 640, 412 and 187 failures, as
above. The clean tree gave 0 (`signoff sim signoff/dac8.toml logic_sim --corner tt
--samples 0 -j 2`, beb4344, 2026-12-23), and 0 on 6_final.v in the logic_flow runs of
612489b and b2b21bd.
