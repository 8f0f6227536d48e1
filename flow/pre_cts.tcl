# PRE_CTS_TCL of flow/config.mk: the clock gate's dont_touch is lifted so that the clock
# tree builder can drive its CLK pin (flow/icg_keep.tcl).
set ::icg_keep_unset 1
source [file join [file dirname [info script]] icg_keep.tcl]
