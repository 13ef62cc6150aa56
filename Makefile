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
DRAWN      := gl_cmp gl_trim gl_ls
LAYOUTS    := $(addprefix $(BUILD)/layout/,$(addsuffix .gds,$(DRAWN)))
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_KL  ?= $(or $(PYTHON_EXE),python3)
HD         := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_MODELS  := $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v
OTHERS     := ss_cold,ss_hot,ff_cold,ff_hot
ALL        := tt,$(OTHERS)
SEEDS      ?= 20
SEED       ?= 7
JOBS       ?= 4
comma      := ,
space      := $(subst ,, )

.PHONY: all build netlists layouts core crossings pictures logic-test logic-icarus logic-verilator logic-model test typ corners mismatch trim \
        signoff clean

all: build

build: netlists layouts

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
# Drawn core: Magic Tcl to GDS
# ----------------------------------------------------------------------------
layouts: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/layout/$*.log 2>&1 < /dev/null \
	  || { tail -20 $(BUILD)/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; exit 1; }

# DRC, LVS, extraction and the block rows of each drawn cell, then the
# comparator's delay with the extracted string and shifter around it
core: build
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done
	signoff sim $(CONFIG) cmpdelay --corner $(ALL) -j $(JOBS)

pictures: layouts
	for cell in $(DRAWN); do $(PYTHON_KL) layout/png.py $(BUILD)/layout/$$cell.gds doc/layout/$$cell.png; done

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
# Controller: stock OpenROAD flow to a routed layout
# ----------------------------------------------------------------------------
# Every run starts from an empty $(BUILD)/flow and prints the routing
# violations and each corner's worst slack.
.PHONY: flow
flow:
	flow/flow.sh $(BUILD)/flow
	$(PYTHON) flow/figures.py $(BUILD)/flow

# ----------------------------------------------------------------------------
# Tests: measurement code and the controller's benches
# ----------------------------------------------------------------------------
# logic-model runs the RTL and gate-level Icarus benches of logic-test too,
# so the tests add only the Verilator run of the controller's bench.
test: logic-verilator logic-model
	$(PYTHON) -m pytest -q tests

# The logic's three benches as signoff runs them: the RTL bench, the reset
# test on the synthesised netlist and the bench around the model at tt; any
# failure count other than 0 fails the target.
logic-model: build
	@mkdir -p $(BUILD)/logic
	signoff sim $(CONFIG) logic --corner tt | tee $(BUILD)/logic/signoff.log
	@for figure in logic_rtl_failures logic_gate_failures logic_model_failures; do \
	  grep -Eq "\b$$figure=0(,|$$)" $(BUILD)/logic/signoff.log \
	    || { echo "logic-model: $$figure is not 0"; exit 1; }; done

logic-test: logic-icarus logic-verilator

logic-icarus: $(BUILD)/synth/gl_ctrl.json
	@mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $(BUILD)/logic/rtl.vvp rtl/gl_ctrl.sv tb/gl_ctrl_tb.sv
	vvp -n $(BUILD)/logic/rtl.vvp
	iverilog -g2012 -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(BUILD)/logic/gate.vvp \
	  $(HD_MODELS) $(BUILD)/synth/gl_ctrl.v tb/gl_ctrl_tb.sv
	vvp -n $(BUILD)/logic/gate.vvp

logic-verilator:
	@mkdir -p $(BUILD)/logic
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

# The trim bench forces every layer itself, so vdd=4.5 sets no source; the
# runs are taken at 27 C at every process corner.  The table is read from the
# runs' own output, and a missing or garbled run fails the target.  Each
# target has its own output folder, removed first so that no earlier run is
# printed when signoff stops before it starts.
mismatch: build
	rm -rf $(BUILD)/signoff/glass_ladder.mismatch
	set -o pipefail; status=0; \
	signoff sim $(CONFIG) trim --out $(BUILD)/signoff/glass_ladder.mismatch --corner $(ALL) \
	  --samples $(SEEDS) --at temp=27 --at vdd=4.5 -j $(JOBS) | tee $(BUILD)/mismatch.log || status=$$?; \
	$(PYTHON) tools/trim_table.py spread $(BUILD)/signoff/glass_ladder.mismatch/spec/trim $(ALL) \
	  --seed 0 --samples $(SEEDS) || exit 1; \
	test $$status = 0 || { echo "mismatch: signoff sim exited $$status"; exit 1; }

# signoff draws no single sample, so the seed's sample is drawn as the first
# of a pair.  The second is simulated too but not printed; signoff's own
# summary, which covers both, goes to build/trim.log.
trim: build
	rm -rf $(BUILD)/signoff/glass_ladder.trim
	status=0; \
	signoff sim $(CONFIG) trim --out $(BUILD)/signoff/glass_ladder.trim --corner $(ALL) \
	  --samples 2 --seed $(SEED) --at temp=27 --at vdd=4.5 -j $(JOBS) > $(BUILD)/trim.log 2>&1 || status=$$?; \
	$(PYTHON) tools/trim_table.py sample $(BUILD)/signoff/glass_ladder.trim/spec/trim $(ALL) \
	  --seed $(SEED) || { echo "trim: no table; see $(BUILD)/trim.log"; exit 1; }; \
	test $$status = 0 || { echo "trim: signoff sim exited $$status; see $(BUILD)/trim.log"; exit 1; }

signoff: build
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; done

# Every crossing of process, passives, supply and temperature, outside CI
crossings: build
	git rev-parse --short HEAD > $(BUILD)/crossings.commit
	signoff run sweep/crossings.toml -j $(JOBS) || true
	mv $(BUILD)/crossings.commit $(BUILD)/signoff/crossings/commit
	$(PYTHON) tools/crossing_table.py sweep/crossings.toml build/signoff/crossings > $(BUILD)/crossings.md
	mv $(BUILD)/crossings.md doc/crossings.md

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------
# make model CORNER=ss_cold characterises the blocks at the corner, runs the
# model and 0.6 us of the load1 stimulus on transistors, and prints both.
# make model-records runs the model bench at tt and ss_cold and then the
# long records on their parameters into doc/model/.
CORNER         ?= tt
RECORD_CORNERS := tt ss_cold
MODEL_RUNS     := $(BUILD)/signoff/glass_ladder.sim.model/spec/model

.PHONY: model model-records
model: build
	signoff sim $(CONFIG) model --corner $(CORNER)

model-records: build
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(RECORD_CORNERS)) -j 2
	$(PYTHON) tools/model_records.py --commit $$(git rev-parse --short HEAD) --out doc/model \
	  $(foreach corner,$(RECORD_CORNERS),$(corner)=$(MODEL_RUNS)/$(corner)/params.txt)

# ----------------------------------------------------------------------------
# Datasheet from the last sign-off run
# ----------------------------------------------------------------------------
# COMMIT is the commit that build/signoff was run on; the generator checks it
# against the run's inputs.  DATASHEET_FLAGS=--without-model while the model's
# records do not exist.
COMMIT          ?= $(shell git rev-parse --short HEAD)
DATASHEET_FLAGS ?=

.PHONY: datasheet
datasheet:
	$(PYTHON) tools/datasheet.py --commit $(COMMIT) $(DATASHEET_FLAGS)

clean:
	rm -rf $(BUILD)
