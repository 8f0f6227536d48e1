# ORFS configuration of dac8_logic on sky130hd (benches/logic_flow.py runs it):
#   make -C $FLOW_HOME DESIGN_CONFIG=<project>/flow/config.mk WORK_HOME=<project>/build/flow NUM_CORES=2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT  := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME     = dac8_logic
export DESIGN_NICKNAME = dac8_logic
export PLATFORM        = sky130hd

# SystemVerilog through Yosys's built-in slang front end. The clock gate's cell version
# (flow/dac8_clkgate_hd.v) stands in for rtl/dac8_clkgate.sv, the simulation model.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT)/rtl/dac8_logic.sv $(FLOW_DIR)/dac8_clkgate_hd.v
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
# At 100 ns the period is no constraint on the logic: ABC maps for area (and so power).
export ABC_AREA = 1
# No full- and half-adder cells: the first run mapped 322 fa_1 and ha_1, whose unused
# outputs left one-pin nets (RSZ-0104 in global routing); without them there are none.
export ADDER_MAP_FILE =

# Setup at the slow corner (1.60 V, -40 C), hold at the fast one (1.95 V, -40 C), both
# loaded at every step: the supply is 1.62 to 1.98 V and the temperature -40 to 85 C. The
# repairs time against the 5 % derate of flow/constraint.sdc, which each step's SDC keeps.
SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Every output drives a line into the analog top (the latch row, the comparator's enable):
# a plain buffer at each port, so that the analog benches know the cell that drives them.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# A small block: a few hundred registers and their logic.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# Clock tree of small buffers and no dummy loads: after READY with the code held only the
# synchronisers, the root gate and the cclk tree up to the two inner gates run. The
# flow's default tree (clkbuf_16 throughout) drew 31 uW of the logic's 79 uW at 10 MHz,
# and with clkbuf_2 and clkbuf_4 a dummy load (clkload, for the tree's balance) still drew
# 2.6 uW (notes/flow-power-clock-tree.md).
# Trees are built on the three gates' outputs alone (flow/pre_cts.tcl checks the names),
# with no latency balance, so the clk port drives the root gate and the four synchronisers
# with no buffer and none toggles in power-down (the balance had put 13 delay buffers on
# that branch: notes/flow-power-down-clock-running.md). The hold repair covers the skew
# with buffers on the synchronisers' nets and the code inputs, which hold in power-down.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} -dont_use_dummy_load \
  -sink_clustering_size 30 -sink_clustering_max_diameter 100 \
  -clk_nets {cclk gclk rclk} -no_insertion_delay

# Global routing keeps more of met1 and met2 free (flow/fastroute.tcl).
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The clock gate keeps its cell (flow/icg_keep.tcl): marked dont_touch from the floorplan
# on, released for clock tree synthesis alone, and marked again before the timing repair
# that follows it (flow/post_cts.tcl runs that repair in place of cts.tcl's own).
export PRE_FLOORPLAN_TCL      = $(FLOW_DIR)/icg_keep.tcl
export PRE_CTS_TCL            = $(FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# The detailed router's seed, the flow's only one, is fixed.
export OR_SEED = 1
