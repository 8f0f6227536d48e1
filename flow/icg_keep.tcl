# Flow hooks of flow/config.mk for the clock gate of flow/dac8_clkgate_hd.v, which keeps its
# cell through the flow's sizing and buffering (dont_touch). The clock tree builder must
# connect its buffers to the gate's CLK pin, which a dont_touch instance refuses
# (ODB-0370), so the mark is lifted for clock tree synthesis alone:
#   PRE_FLOORPLAN_TCL  source icg_keep.tcl                           (mark)
#   PRE_CTS_TCL        set ::icg_keep_unset 1; source icg_keep.tcl   (flow/pre_cts.tcl)
#   POST_CTS_TCL       source icg_keep.tcl, then the timing repair   (flow/post_cts.tcl)
# Three gates: the root's (u_rootgate, power-down), and behind it the sequencer's
# (u_clkgate) and the route register's (u_routegate).
set icgs [get_cells -hierarchical -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*"]
if { [llength $icgs] != 3 } {
  error "dac8: [llength $icgs] clock gate cells in the netlist, three expected (u_rootgate, u_clkgate, u_routegate)"
}
foreach icg $icgs {
  if { [info exists ::icg_keep_unset] && $::icg_keep_unset } {
    unset_dont_touch $icg
    puts "dac8: clock gate [get_full_name $icg] released for clock tree synthesis"
  } else {
    set_dont_touch $icg
    puts "dac8: clock gate [get_full_name $icg] marked dont_touch"
  }
}
set ::icg_keep_unset 0
