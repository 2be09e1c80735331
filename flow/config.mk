# config.mk: OpenROAD-flow-scripts ($FLOW_HOME) configuration of ctrl, Inskew's control
# logic (rtl/, ctrl.sv the top), on asap7. flow/flow_bench.py runs it from scratch in a run
# folder of its own (WORK_HOME); flow/README.md says what it does and what it prints.
export PLATFORM        = asap7
export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl

# Paths from this file's own folder, so that a copy of the project (signoff's faults) runs
# its own RTL and SDC.
FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# ---- RTL: read by Yosys with read_slang, as rtl/check.sh reads it (trim_table.svh is
# included from rtl/)
export VERILOG_FILES        = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(FLOW_DIR)/ctrl.sdc

# ---- corners
# Synthesis maps against the slow Liberty (the platform's default corner is the fast one);
# placement, the tree, routing and the final reports time and repair both corners at once.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# ---- floorplan
# ctrl synthesises to 1,356 cells and 184 um2 (214 flops). A 22.032 um square core (482 um2)
# puts them at 38 % before buffers, ties and taps (43.5 % after); 1.08 um of margin all round
# is left for the pins, placed on M4 and M5.
export DIE_AREA      = 0 0 24.192 24.192
export CORE_AREA     = 1.08 1.08 23.112 23.112
export PLACE_DENSITY = 0.60

# Synthesis (ABC) targets the SDC's first clock, clk_ref's 4000 ps (clock_period.txt); the
# clk_div counter's paths are then met by the flow's own repair.

# ---- timing repair
# Hold is repaired 20 ps past zero at both corners, so that routing's small changes keep it
# met; setup to zero.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0
# Sinks per leaf buffer of the clock tree: at most the SDC's fanout limit of 16.
export CTS_CLUSTER_SIZE   = 16

# ---- final report
# Each corner's worst slacks and electrical violators, written beside the flow's own
# 6_finish.rpt (which gives the worst of all corners only), for flow/flow_bench.py.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
