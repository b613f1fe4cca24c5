FENMARK_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wlpt_sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

# SOURCES
export VERILOG_FILES = $(FENMARK_ROOT)/rtl/wlpt_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FENMARK_ROOT)/flow/sequencer.sdc

# CORNERS
# Repair sees the slow and the fast Liberty together, the two corners that sequencer.tcl judges.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# STEP LIMITS
# The bench bounds the run by these counts, never by wall time.
export MAX_REPAIR_TIMING_ITER = 10
export GLOBAL_ROUTE_ARGS = -congestion_iterations 30 -verbose
export DETAILED_ROUTE_END_ITERATION = 20
export MAX_REPAIR_ANTENNAS_ITER_GRT = 3
export MAX_REPAIR_ANTENNAS_ITER_DRT = 3
