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

# Cells kept out of synthesis and repair
# The families of synth/stacked_cells.txt, slow at the slow view, with every
# drive strength of each taken from the kit's Liberty.
STACKED_FAMILIES := $(shell grep -v '^\#' $(PROJECT)/synth/stacked_cells.txt)
STACKED_CELLS := $(shell sed -n 's/^ *cell *( *"\(sky130_fd_sc_hd__[a-z0-9_]*\)_[0-9]*" *).*/\1 &/p' \
                   $(HD_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib \
                   | awk 'BEGIN { split("$(STACKED_FAMILIES)", f, " "); for (i in f) keep["sky130_fd_sc_hd__" f[i]] = 1 } \
                          $$1 in keep { match($$0, /"[^"]*"/); print substr($$0, RSTART + 1, RLENGTH - 2) }')
ifeq ($(words $(STACKED_CELLS)),0)
  $(error no cell of synth/stacked_cells.txt found in the kit's typical Liberty)
endif
export DONT_USE_CELLS += $(STACKED_CELLS)

# Port buffers
# Left to choose, buffer_ports takes a delay cell (clkdlybuf4s50_1, 4.2 ns at
# the slow corner), which spends most of the reset's budget in one cell.
# Inputs only: ST0..3 have half a cycle, and a buf_2 behind each flip-flop
# took 0.86 of it at the slow view (0.13 ns left); the flip-flops drive
# the 10 fF of the phase generators' gates themselves.
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_2

# Per-corner slack after the final extraction
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/corner_slack.tcl
