# ============================================================================
# config.mk           ORFS design settings of the controller
# ============================================================================

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT     := $(abspath $(FLOW_SOURCE)/..)
HD_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = gl_ctrl
export DESIGN_NICKNAME    = gl_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT)/rtl/gl_ctrl.sv
export SDC_FILE           = $(FLOW_SOURCE)/gl_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads -period from the SDC as picoseconds; the SDC is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Corners
# Layer 1 never falls below 1.32 V, and the kit's only Liberty at or below
# that is ss at 1.28 V, -40 C.  Near this supply the cells are slower cold
# than hot (at 1.40 V the routed block has 1.5 ns less slack at -40 C than
# at 100 C), so -40 C is also the slow end of the temperature range.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib

# Layer 1 reaches 1.762 V at ff, -20 C while another layer is loaded alone,
# above every 1.65 V and 1.76 V view, and no layer may pass 1.95 V.  At
# 1.95 V the cells are faster cold than hot, so -40 C is the hold corner.
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and repair
export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Port buffers
# Left to choose, buffer_ports takes a delay cell (clkdlybuf4s50_1, 4.2 ns at
# the slow corner), which spends most of the reset's budget in one cell.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Per-corner slack after the final extraction
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/corner_slack.tcl
