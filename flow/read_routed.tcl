# The routed dac8_logic as flow/sta_corner.tcl and flow/power.tcl read it: the env names
# below plus the caller's own ($extra), then the Liberty, the database, the constraints
# (derate included) with a propagated clock and the flow's extraction.
#   env DAC8_LIB (Liberty), DAC8_ODB (6_final.odb), DAC8_SPEF (6_final.spef),
#       DAC8_SDC (flow/constraint.sdc), DAC8_OUT (folder for the reports)
foreach var [concat {DAC8_LIB DAC8_ODB DAC8_SPEF DAC8_SDC DAC8_OUT} $extra] {
  if { ![info exists ::env($var)] } { error "dac8: $var is not set" }
}
set out $::env(DAC8_OUT)

read_liberty $::env(DAC8_LIB)
read_db $::env(DAC8_ODB)
read_sdc $::env(DAC8_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(DAC8_SPEF)
