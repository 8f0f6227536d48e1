# One corner's timing of the routed dac8_logic, one Liberty corner loaded, run by
# benches/logic_flow.py in an openroad process of its own:
#   env DAC8_LIB (Liberty), DAC8_ODB (6_final.odb), DAC8_SPEF (6_final.spef),
#       DAC8_SDC (flow/constraint.sdc, with the 5 % derate), DAC8_OUT (folder for the
#       reports), DAC8_CORNER
# Prints lines "dac8_fig NAME VALUE" that the bench reads.
set extra {DAC8_CORNER}
source [file join [file dirname [info script]] read_routed.tcl]
set corner $::env(DAC8_CORNER)

# Paths and checks, for the reader.
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $out/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $out/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $out/electrical_$corner.rpt
check_setup -verbose > $out/check_setup_$corner.rpt

# Figures: worst slack over every path end (registers, ports, the clock gate's
# latch), and the counts of what breaks a limit.
puts "dac8_fig setup_slack [sta::worst_slack_cmd max]"
puts "dac8_fig hold_slack [sta::worst_slack_cmd min]"
puts "dac8_fig setup_violations [sta::endpoint_violation_count max]"
puts "dac8_fig hold_violations [sta::endpoint_violation_count min]"
puts "dac8_fig max_slew_violations [sta::max_slew_violation_count]"
puts "dac8_fig max_cap_violations [sta::max_capacitance_violation_count]"
puts "dac8_fig max_fanout_violations [sta::max_fanout_violation_count]"
# Antenna rule check of the routed layout (its "Found N net/pin violations" lines are read
# from this run's log).
check_antennas -report_file $out/antennas_$corner.log

# Cells at the ports
set block [ord::get_db_block]
set report [open $out/port_cells.rpt w]
puts $report [format "%-12s %-6s %-28s %-5s %s" port dir cell pin instance]
foreach name [lsort -dictionary [lmap bterm [$block getBTerms] { $bterm getName }]] {
  set bterm [$block findBTerm $name]
  set net [$bterm getNet]
  if { $net == "NULL" || [lsearch -exact {POWER GROUND} [$bterm getSigType]] >= 0 } { continue }
  foreach iterm [$net getITerms] {
    set inst [$iterm getInst]
    puts $report [format "%-12s %-6s %-28s %-5s %s" $name [$bterm getIoType] \
      [[$inst getMaster] getName] [[$iterm getMTerm] getName] [$inst getName]]
  }
}
close $report

# Standard-cell area of the core: every cell but fill, decap and tap cells.
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [lsearch -exact {CORE CORE_ANTENNACELL CORE_TIEHIGH CORE_TIELOW} [$master getType]] < 0 } { continue }
  if { [string match "*decap*" [$master getName]] } { continue }
  set area [expr { $area + [$master getWidth] * [$master getHeight] }]
}
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
puts "dac8_fig area [expr { $area / double($dbu * $dbu) }]"
puts "dac8_fig done 1"
