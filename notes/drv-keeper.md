# dac8_drv: latch input lost to its keeper at ss_cold

**Seen.** `drv_timing` at ss_cold (1.62 V, −40 °C): 89 decode errors; tt, ss_hot and
ff_hot passed. Route bit R0 rising from the logic model stopped at 1.40 V on the pin and
0.59 V inside the latch, which stayed low for the whole high phase.

**Cause.** The first latch was a jam latch: transmission gate from the pin, forward
inverter, and an always-on feedback inverter of minimum width with L = 1 as the keeper.
An L = 1 NMOS of 0.42 µm with its gate at VDD still sinks tens of µA; at ss_cold the
transmission gate (its NMOS passing a high level is nearly off, its PMOS has only
1.4 − 0.95 V of overdrive) and the logic's small output cell could not lift the node
past the inverter's threshold. The fight also drew static current from the logic.

**Fix.** Clocked keeper: the feedback inverter has a clock device in each half, and
conducts only while CLK is low, when the transmission gate is off. The input never
fights it. 8 transistors a latch instead of 6 (+90 for the row).
