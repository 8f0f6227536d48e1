# Flow: the cells at the logic's ports

**Seen.** The flow's own port buffering (buffer_ports in global placement) first put one
sky130_fd_sc_hd__clkdlybuf4s15_1, a delay cell, at every output and at cmp_out, rst_n and
the code inputs (`signoff sim signoff/dac8.toml logic_flow -j 2` at 93cc726, 2026-12-23).
Every output of dac8_logic drives a line into the analog top, so its edge reaches the latch
row and the comparator's enable.

**Fix.** `BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2` in flow/config.mk, so a
plain buffer drives each line and the analog benches drive the blocks through that cell.
The bench writes the cell at every port, instance by instance, to port_cells.rpt. From
the run `signoff sim signoff/dac8.toml logic_flow -j 2` of 2026-12-23 with that setting
(setup slack 20.10 ns, hold slack 0.092 ns with the 5 % derate, no violations, 9.11 uA):

| Port | Direction | Cell at the port | Pin | Count |
| --- | --- | --- | --- | --- |
| route[39:0] | output | buf_2 | X | 40 |
| sub[4:0] | output | buf_2 | X | 5 |
| cmp_en | output | buf_2 | X | 1 |
| ready | output | buf_2 | X | 1 |
| clk | input | clkbuf_4 | A | 2 |
| clk | input | diode_2 | DIODE | 1 |
| cmp_out | input | buf_2 | A | 1 |
| rst_n | input | buf_2 | A | 1 |
| code[7:0] | input | dlygate4sd3_1 (hold repair) | A | 8 |

The two clkbuf_4 at clk are the roots of the gated branch and of the delay chain to the
branch that stays on. The chip's clock reaches the analog top's CLK through a buffer of
its own, which the benches model as a clkbuf_4.
