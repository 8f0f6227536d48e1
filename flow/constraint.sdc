# Timing constraints of dac8_logic at 10 MHz, read by the flow (flow/config.mk) and by
# benches/logic_flow.py at the slow and the fast corner.
current_design dac8_logic

# 10 MHz, the calibration and decoder clock of the architecture.
set period 100.0
create_clock -name clk -period $period [get_ports clk]
# Margin for the board clock's jitter and for the difference between the flow's
# parasitics and the extracted ones.
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# 5 % derate on every cell and net delay, data and clock, at both corners. It sits here so
# that the flow's repair times against it as well as the bench's timing runs.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs come from small drivers: the transceiver's register bank (code, rst_n, pd) and the
# comparator's output latch (cmp_out).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
# Outputs drive the dac8_drv latch row (a transmission gate of two w = 0.42 um devices a
# bit, spice/dac8_drv.spice) and its wiring; READY leaves the block.
set_load 0.005 [all_outputs]

# code[7:0]: set by logic clocked by the same clk; 30 ns of the period are outside.
set_input_delay -clock clk -max 30.0 [get_ports {code[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {code[*]}]
# cmp_out: the comparator decides at the falling edge of clk and holds its result; its
# decision is allowed 20 ns after that edge.
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports cmp_out]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp_out]
# rst_n: asynchronous by the specification; it only clears rst_meta and rst_sync, the reset
# synchroniser, whose release is timed from rst_sync on. Its input delay only marks the
# port as constrained (check_setup); the false path takes its paths out.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
# pd: asynchronous too; it sets pd_meta and pd_sync, whose release is timed from pd_sync on.
set_input_delay -clock clk 0.0 [get_ports pd]
set_false_path -from [get_ports pd]

# route, sub, cmp_en: the dac8_drv latches (and the comparator's enable) are transparent
# while clk is high and hold from its falling edge, so the outputs must settle 5 ns before
# that edge.
set_output_delay -clock clk -clock_fall -max 5.0 [get_ports {route[*] sub[*] cmp_en}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {route[*] sub[*] cmp_en}]
# ready: read by logic clocked by the same clk; 30 ns of the period are outside.
set_output_delay -clock clk -max 30.0 [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]
