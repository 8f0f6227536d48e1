# Flow: the cells at the logic's ports

The flow's port buffering (buffer_ports in global placement, RSZ-0027 and RSZ-0028 in
3_3_place_gp.log) puts one sky130_fd_sc_hd__clkdlybuf4s15_1 at every output and at
cmp_out, rst_n and the code inputs. The hold repair then puts a dlygate4sd3_1 between
each code port and its buffer. The clock port has no buffer of its own. The table is from
the run `signoff sim signoff/dac8.toml logic_flow -j 2` at 93cc726 (2026-12-23), and the
bench writes the same list, instance by instance, to port_cells.rpt.

| Port | Direction | Cell at the port | Pin | Count |
| --- | --- | --- | --- | --- |
| route[39:0] | output | clkdlybuf4s15_1 | X | 40 |
| sub[4:0] | output | clkdlybuf4s15_1 | X | 5 |
| cmp_en | output | clkdlybuf4s15_1 | X | 1 |
| ready | output | clkdlybuf4s15_1 | X | 1 |
| clk | input | clkbuf_4 | A | 2 |
| clk | input | diode_2 | DIODE | 1 |
| cmp_out | input | clkdlybuf4s15_1 | A | 1 |
| rst_n | input | clkdlybuf4s15_1 | A | 1 |
| code[7:0] | input | dlygate4sd3_1 | A | 8 |

Each output buffer is driven by a dfrtp_1. With the SDC's 5 fF load and the routed wire,
the buffer's delay is 0.21 to 0.25 ns and its output slew 50 to 100 ps at tt_025C_1v80, and
0.43 to 0.55 ns and 80 to 200 ps at ss_n40C_1v60. The two clkbuf_4 at clk are the roots
of the gated branch (clkbuf_0_clk) and of the delay chain to the branch that stays on
(delaybuf_5_clk). Their pins and the antenna diode present 5.1 fF at tt, and the net's
extracted wire (6_final.spef) 17.6 fF, so the clock's driver sees about 23 fF.
