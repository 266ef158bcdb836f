# ----------------------------------------------------------------------------
# config.mk  stock OpenROAD flow on the SAR trim search, sky130hd
# ----------------------------------------------------------------------------
# Run by flow/run_flow.sh, which sets DESIGN_CONFIG to this file's full path.
FSM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
FSM_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = sar_fsm
export DESIGN_NICKNAME = sar_fsm
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FSM_FLOW)/../rtl/sar_fsm.sv
export SDC_FILE           = $(FSM_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Setup at the slowest library near the IP's range (1.62 V, 105 C: the kit's
# nearest is 1.60 V, 100 C), hold at the fastest (1.98 V, -40 C: 1.95 V).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(FSM_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(FSM_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 33 registers and 110 gates: a 72 um core holds them with two or
# three straps of each power layer. The 5 um margin keeps the pins on met2/met3 clear of
# the strap vias at the core's edge.
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 5
export PLACE_DENSITY    = 0.55

# Hold repaired to 0.1 ns beyond zero at the fast corner.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# Per-corner worst slack after the final extraction, for the bench to read.
export POST_FINAL_REPORT_TCL = $(FSM_FLOW)/corner_slack.tcl
