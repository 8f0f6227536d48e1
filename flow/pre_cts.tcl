# PRE_CTS_TCL of flow/config.mk: the clock gate's dont_touch is lifted so that the clock
# tree builder can drive its CLK pin (flow/icg_keep.tcl).
set ::icg_keep_unset 1
source [file join [file dirname [info script]] icg_keep.tcl]

# The trees are built on the nets that CTS_ARGS names, which must be the gates' outputs:
# a renamed net would leave its registers without a tree.
set gate_nets {}
foreach icg [get_cells -hierarchical -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*"] {
  set gclk [get_pins -of_objects $icg -filter "lib_pin_name == GCLK"]
  lappend gate_nets [get_full_name [get_nets -of_objects $gclk]]
}
if { ![regexp -- {-clk_nets \{([^\}]*)\}} $::env(CTS_ARGS) -> tree_nets]
     || [lsort $tree_nets] != [lsort $gate_nets] } {
  error "dac8: CTS_ARGS must name the clock gates' output nets ([lsort $gate_nets]) in -clk_nets"
}
puts "dac8: clock trees on [lsort $gate_nets]"
