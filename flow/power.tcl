# Supply power of the routed dac8_logic at the typical corner (1.8 V, 25 C), run by
# benches/logic_flow.py in an openroad process of its own:
#   env DAC8_LIB (typical Liberty), DAC8_ODB, DAC8_SPEF, DAC8_SDC, DAC8_OUT,
#       DAC8_CODE_ACTIVITY (transitions of each code bit per clock period),
#       DAC8_PD (1: power-down, else after READY)
# The state after READY, as activities (set_power_activity):
#   - clk runs at 10 MHz (the SDC's clock);
#   - code[7:0]: each bit DAC8_CODE_ACTIVITY transitions a period, duty 0.5;
#   - rst_n held high, pd held low, cmp_out held (the comparator is off: cmp_en = 0);
#   - the root gate is open, the sequencer's clock gate's enable (!ready) is 0, so its GCLK
#     stops; OpenSTA propagates that to the gated clock tree, and every register on it
#     holds: its outputs get no transitions (OpenSTA would otherwise give a register's
#     output its D input's activity, whatever its clock does).
# In power-down clk still runs, pd and every input are held, the root gate's enable
# (!pd_sync) is 0, and every register behind it holds, so only the synchronisers and the
# root gate switch, driven by the clk port with no buffer. The report leaves out the clk
# port's own net, which has no driving cell here. The report's leakage column is the
# figure with clk stopped as well.
# Prints lines "dac8_fig NAME VALUE" that the bench reads.
set extra {DAC8_CODE_ACTIVITY DAC8_PD}
source [file join [file dirname [info script]] read_routed.tcl]
set power_down [expr { $::env(DAC8_PD) == 1 }]

set_power_activity -input_ports [get_ports {code[*]}] -activity $::env(DAC8_CODE_ACTIVITY) -duty 0.5
set_power_activity -input_ports [get_ports rst_n] -density 0 -duty 1
set_power_activity -input_ports [get_ports pd] -density 0 -duty $power_down
set_power_activity -input_ports [get_ports cmp_out] -density 0 -duty 0

set icgs [get_cells -hierarchical -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*"]
set root_icg {}
set icg {}
set route_icg {}
foreach c $icgs {
  if { [string match "*u_rootgate*" [get_full_name $c]] } { lappend root_icg $c }
  if { [string match "*u_clkgate*" [get_full_name $c]] } { lappend icg $c }
  if { [string match "*u_routegate*" [get_full_name $c]] } { lappend route_icg $c }
}
if { [llength $icgs] != 3 || [llength $root_icg] != 1 || [llength $icg] != 1 || [llength $route_icg] != 1 } {
  error "dac8: clock gates [llength $icgs], u_rootgate [llength $root_icg], u_clkgate [llength $icg], u_routegate [llength $route_icg]; one of each expected"
}
set root_gate_pin [get_pins -of_objects $root_icg -filter "lib_pin_name == GATE"]
set gate_pin [get_pins -of_objects $icg -filter "lib_pin_name == GATE"]
set route_gate_pin [get_pins -of_objects $route_icg -filter "lib_pin_name == GATE"]
set_power_activity -pins $root_gate_pin -density 0 -duty [expr { 1 - $power_down }]
if { $power_down } {
  # behind the stopped root: ready is cleared, so the sequencer's gate is enabled
  set_power_activity -pins $gate_pin -density 0 -duty 1
  set_power_activity -pins $route_gate_pin -density 0 -duty 0
  set gclk_pin [get_pins -of_objects $root_icg -filter "lib_pin_name == GCLK"]
} else {
  set_power_activity -pins $gate_pin -density 0 -duty 0
  # The route register's gate opens at the edges where the decoded route changes: never
  # with the code held (its enable, route_d != route, is then 0); with the code moving, its
  # enable keeps the activity OpenSTA propagates from the code inputs.
  if { $::env(DAC8_CODE_ACTIVITY) == 0 } {
    set_power_activity -pins $route_gate_pin -density 0 -duty 0
  }
  set gclk_pin [get_pins -of_objects $icg -filter "lib_pin_name == GCLK"]
}

# The registers behind the gate: follow GCLK's net through the clock tree's buffers,
# inverters and the gates behind the root to the registers' clock pins.
set registers {}
foreach reg [all_registers -cells] { dict set registers [get_full_name $reg] 1 }
set gated {}
set tree 0
set todo [list $gclk_pin]
while { [llength $todo] > 0 } {
  set drv [lindex $todo 0]
  set todo [lrange $todo 1 end]
  foreach load [get_pins -of_objects [get_nets -of_objects $drv] -filter "direction == input"] {
    set cell [get_cells -of_objects $load]
    set name [get_full_name $cell]
    if { [dict exists $registers $name] } {
      lappend gated $cell
    } elseif { [regexp {^sky130_fd_sc_hd__diode_[0-9]+$} [get_property $cell ref_name]] } {
      # an antenna diode of the router: no output
    } else {
      set lib [get_property $cell ref_name]
      if { [regexp {^sky130_fd_sc_hd__dlclkp_[0-9]+$} $lib] } {
        if { [get_property $load lib_pin_name] != "CLK" } { continue }
      } elseif { ![regexp {^sky130_fd_sc_hd__(clkbuf|clkinv|clkinvlp|buf|inv)_[0-9]+$} $lib] } {
        error "dac8: the gated clock reaches $name ($lib), neither a register nor a clock buffer"
      }
      incr tree
      # (the tree builder's dummy loads, clkinvlp, drive nothing)
      foreach o [get_pins -of_objects $cell -filter "direction == output"] {
        if { [llength [get_nets -quiet -of_objects $o]] > 0 } { lappend todo $o }
      }
    }
  }
}
foreach reg $gated {
  foreach o [get_pins -of_objects $reg -filter "direction == output"] {
    set_power_activity -pins $o -density 0 -duty 0.5
  }
}
# The synchronisers hold too, in both states: rst_n is high and pd as set. Left alone,
# OpenSTA gives their outputs an activity that runs through the run_n buffer tree.
set synchronisers {}
foreach load [get_pins -of_objects [get_nets clk] -filter "direction == input"] {
  set cell [get_cells -of_objects $load]
  if { [dict exists $registers [get_full_name $cell]] } { lappend synchronisers $cell }
}
if { [llength $synchronisers] != 4 } {
  error "dac8: [llength $synchronisers] registers on the clk port, four synchronisers expected"
}
foreach reg $synchronisers {
  set duty [expr { [string match "pd_*" [get_full_name $reg]] ? $power_down : 1 }]
  foreach o [get_pins -of_objects $reg -filter "direction == output"] {
    set_power_activity -pins $o -density 0 -duty $duty
  }
}
puts "dac8_fig gated_registers [llength $gated]"
puts "dac8_fig gated_tree_cells $tree"
puts "dac8_fig registers [dict size $registers]"

# The bench reads the total from power.rpt.
report_power -digits 4 > $out/power.rpt
report_power -instances [get_cells *] -digits 4 > $out/power_instances.rpt
puts "dac8_fig done 1"
