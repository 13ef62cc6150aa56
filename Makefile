# ============================================================================
# Makefile            glass-ladder build, benches and tests
# ============================================================================

SHELL      := /bin/bash
PYTHON     ?= python3
CONFIG     := signoff/glass_ladder.toml
BUILD      := build
NETLIST    := $(BUILD)/netlist
CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
CELL_NETS  := $(addprefix $(NETLIST)/,$(addsuffix .spice,$(CELLS)))
HD         := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_MODELS  := $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v
OTHERS     := ss_cold,ss_hot,ff_cold,ff_hot
ALL        := tt,$(OTHERS)
SEEDS      ?= 20
SEED       ?= 7
JOBS       ?= 4

.PHONY: all build netlists logic-test test typ corners mismatch trim signoff clean

all: build

build: netlists

# ----------------------------------------------------------------------------
# Leaf cells: xschem to SPICE
# ----------------------------------------------------------------------------
netlists: $(CELL_NETS) $(NETLIST)/gl_ctrl.spice

$(NETLIST)/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory' \
	  -o $(NETLIST) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Controller: synthesis to kit cells
# ----------------------------------------------------------------------------
$(BUILD)/synth/gl_ctrl.json: rtl/gl_ctrl.sv synth/gl_ctrl.tcl
	@mkdir -p $(BUILD)/synth
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth/gl_ctrl.log -c synth/gl_ctrl.tcl

$(NETLIST)/gl_ctrl.spice: $(BUILD)/synth/gl_ctrl.json synth/gl_ctrl_spice.py
	@mkdir -p $(NETLIST)
	$(PYTHON) synth/gl_ctrl_spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice $@

# ----------------------------------------------------------------------------
# Tests: measurement code and the controller's benches
# ----------------------------------------------------------------------------
test: logic-test
	$(PYTHON) -m pytest -q tests

logic-test: $(BUILD)/synth/gl_ctrl.json
	@mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $(BUILD)/logic/rtl.vvp rtl/gl_ctrl.sv tb/gl_ctrl_tb.sv
	vvp -n $(BUILD)/logic/rtl.vvp
	iverilog -g2012 -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(BUILD)/logic/gate.vvp \
	  $(HD_MODELS) $(BUILD)/synth/gl_ctrl.v tb/gl_ctrl_tb.sv
	vvp -n $(BUILD)/logic/gate.vvp
	verilator --binary --timing --timescale 1ns/1ps -Wno-fatal -Wno-lint -Wno-style \
	  --top-module gl_ctrl_tb -Mdir $(BUILD)/logic/verilator rtl/gl_ctrl.sv tb/gl_ctrl_tb.sv \
	  > $(BUILD)/logic/verilator.log
	$(BUILD)/logic/verilator/Vgl_ctrl_tb

# ----------------------------------------------------------------------------
# Uses of the macro
# ----------------------------------------------------------------------------
typ: build
	signoff sim $(CONFIG) load1 --corner tt

corners: build
	signoff sim $(CONFIG) load1 --corner $(OTHERS) -j $(JOBS)

mismatch: build
	signoff sim $(CONFIG) trim --corner $(ALL) --samples $(SEEDS) -j $(JOBS)

trim: build
	signoff sim $(CONFIG) trim --corner $(ALL) --samples 1 --seed $(SEED) -j $(JOBS)

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
