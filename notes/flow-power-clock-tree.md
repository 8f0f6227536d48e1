# Flow: the clock tree drew most of the logic's power after READY

**Seen.** The first complete flow run (flow/config.mk with the platform's clock tree
settings) read 78.8 uW at tt, 1.8 V, 10 MHz after READY with the clock gated and every
code bit toggling each cycle (flow/power.tcl): clock network 31.2 uW, sequential
16.2 uW, combinational 31.3 uW, i.e. 43.8 uA against the architecture's 15 uA.

**Cause.** The tree builder used clkbuf_16 for every buffer: about 1.7 uW of internal
power each at 10 MHz, 13 of them on the clk branch that stays on after READY (among them
5 delay buffers that balance the clk branch against the longer branch behind the clock
gate). With clkbuf_2 and clkbuf_4 alone (second run) the clock network still read
17.4 uW, 2.6 uW of it one dummy load (clkload1) that the tree builder adds for balance,
and 8 delay buffers.

**Fix.** CTS_ARGS in flow/config.mk: buffers clkbuf_2 and clkbuf_4, no dummy loads,
sink clusters of up to 30 within 100 um. At placement parasitics, with a random code
every cycle, the clock network read 12.7 uW with that set-up (11.8 uW with clkbuf_1 and
clkbuf_2, which needed 11 and 19 delay buffers instead of 6, so they were not taken).
The delay buffers stay: `-delay_buffer_derate 0` and 0.01 left the same 6.

**Left.** The last run before the route register's clock gate (`signoff sim
signoff/dac8.toml logic_flow`, 2026-12-22, tt, code held, as the transistors' power is
read) reads 31.44 uW, 17.47 uA against 15: the route register, 36 dfrtp cells
clocked every cycle, 14.55 uW; the clock tree, 34 cells, 12.89 uW, of which the 8 delay
buffers (clkbuf_4) of the balance about 4.3 uW; the reset synchroniser 1.02 uW; the clock
gate 0.26 uW; the other 13,300 cells (fill and tap included) 2.72 uW. With a random code
every cycle 25.47 uA, with every code bit toggling every cycle 33.48 uA. `remove_buffers`
given the delay buffers' instances removed 269 buffers, every one in the design, so that
was not taken. What remains is the registers that run after READY and their tree; the
flow cannot take them below 15 uA (the route register and its tree are 27 uW at least).

**Fix, second part (third attempt).** The route register got a clock gate of its own
(rtl/dac8_logic.sv, u_routegate, enable route_d != route): it loads only at the edges where
the decoded route changes, which gives the same routes edge by edge, so with the code held
its 40 registers and their clock branch stand still. flow/power.tcl holds that gate's enable
at 0 with the code held (and leaves OpenSTA's propagated activity otherwise). The run
`signoff sim signoff/dac8.toml logic_flow` on the tree committed as 6b64ff0 (2026-12-22)
then read power_ua 9.09 uA with the code held (row logic_power <= 15 uA met), 32.49 uA
with a random code every cycle and 42.66 uA with every code bit toggling every cycle,
setup slack 20.1 ns, hold slack 0.112 ns, no violations, and the logic bench on its
netlist 0 failures.
