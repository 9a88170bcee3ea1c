# ============================================================================
# config.mk                   OpenROAD flow settings for belq_logic
# ============================================================================
FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME                        =  belq_logic
export DESIGN_NICKNAME                    =  belq_logic
export PLATFORM                           =  sky130hd
export SYNTH_HDL_FRONTEND                 =  slang
export VERILOG_FILES                      =  $(addprefix $(PROJECT_DIR)/rtl/, \
                                             belq_delay_line.sv belq_window_count.sv belq_phase_window.sv \
                                             belq_watchdog.sv belq_band_search.sv belq_sequencer.sv \
                                             belq_registers.sv belq_dither.sv belq_lms.sv belq_track.sv \
                                             belq_logic.sv)
export SDC_FILE                           =  $(FLOW_DIR)/belq_logic.sdc

# The post-CTS hook reads the constraints again, and the flow has unset
# SDC_FILE by then.
export BELQ_SDC_FILE                      =  $(FLOW_DIR)/belq_logic.sdc

# The SDC holds two clocks, so abc gets the faster one explicitly.
export ABC_CLOCK_PERIOD_IN_PS             =  4000

# No Liberty view matches the specification's corners (1.71 V at 105 C and
# 1.89 V at -40 C). The slow view is 0.11 V lower and 5 C cooler, the fast
# one 0.06 V higher at the same temperature.
export CORNERS                            =  slow fast
export SLOW_LIB_FILES                     =  $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES                     =  $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION                   =  35
export PLACE_DENSITY                      =  0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT =  1

# timing repair
export HOLD_SLACK_MARGIN                  =  0.05
export SKIP_CTS_REPAIR_TIMING             =  1
export PRE_FLOORPLAN_TCL                  =  $(FLOW_DIR)/pre_floorplan.tcl
export PRE_CTS_TCL                        =  $(FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL                       =  $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL              =  $(FLOW_DIR)/corner_reports.tcl

# run
export OR_SEED                            =  7
export NUM_CORES                          ?= 2

# The detailed router takes the access points that global routing's own pin
# access left in the database, rather than analysing every pin again. One run
# of each form gave the same violations at every iteration, wire length and
# vias.
export DETAILED_ROUTE_ARGS                =  -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 \
                                             -drc_report_iter_step 5 -no_pin_access
