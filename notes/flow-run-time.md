# Flow: the logic's route takes most of a quarter of an hour on two cores

**Seen.** The flow of dac8_logic (about 4,100 cells, 308 registers) took 15.8 min on
2 cores (NUM_CORES = 2) in its first complete run and 17.5 min in the second, against
the few minutes that CI allows a bench. Synthesis to clock tree took under 2 min; global
routing 2.8 min, 1.5 to 2.4 min of it the pin access; detailed routing 8.5 to 12 min:
its own pin access again, then four or five iterations of about 2 min, beginning with
1,400 to 2,000 violations, most of them met1 shorts.

**Tried.** Without adder cells and with a lower placement density (0.45, utilisation 30 %)
the router began with 2,045 violations and still had 1,159 at its third iteration (run
stopped). With more of met1 and met2 held back in global routing (flow/fastroute.tcl) it
began with 1,440 and took 512 s instead of 634 s; the whole flow was no faster (17.5 min,
with an antenna repair and a second detailed route).

**Left.** The last run before the route register's clock gate (`signoff sim
signoff/dac8.toml logic_flow`, 2026-12-22): flow 17.4 min, the whole bench
(flow, two timing runs, three power runs, the logic bench on 6_final.v) 19.0 min
of wall time. The bench's time is set to 40 minutes. Pin access and the first routing
iteration are most of the time; the cell count (the greedy order's arithmetic) sets them.
