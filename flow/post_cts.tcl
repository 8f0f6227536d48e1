# POST_CTS_TCL of flow/config.mk (with SKIP_CTS_REPAIR_TIMING = 1): the clock gate is marked
# dont_touch again, then the flow's own timing repair and legalisation that cts.tcl would
# have run, so that repair leaves the gate's cell as it is.
source [file join [file dirname [info script]] icg_keep.tcl]
repair_timing_helper
detailed_placement
check_placement -verbose
