# Kasor photodiode receiver channel

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

BUILD := build
CONFIG := signoff/kasor.toml
CELLS := rgc_pair gain_stage offset_dac limiter output_buffer bias supply_damper
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)
DRAWN := rgc_pair gain_stage offset_dac limiter output_buffer bias supply_damper
LAYOUT_SCRIPTS := core offset_dac limiter output_buffer bias supply_damper
LVS_NETLISTS := $(DRAWN:%=$(BUILD)/lvs/%.spice)
SEARCH := $(BUILD)/rtl/kasor_search_cosim.so
PYTHON ?= python3
MODEL_CORNERS := tt ss_hot ff_cold ss_cold

# xschem needs a folder .xschem under HOME, and CI runs with an empty one
XSCHEM_HOME := $(CURDIR)/$(BUILD)/xschem_home

.PHONY: all build netlists lvs layout figures rtl logic flow detect unit signoff core crossings model-runs track-runs shapes datasheet test clean

all: detect

build: netlists lvs layout rtl

netlists: $(NETLISTS)

lvs: $(LVS_NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit $* from $<"; rm -f $@; exit 1; }

# LVS views of the drawn cells: wire estimates (lvs_ignore) left out
$(BUILD)/lvs/%.spice: cells/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set lvs_ignore 1; set lvs_netlist 1' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit $* from $<"; rm -f $@; exit 1; }

# the drawn cells, from Magic's device generators, each with its LEF abstract
layout:
	for script in $(LAYOUT_SCRIPTS); do \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/$$script.tcl || exit 1; \
	done

# pictures of the drawn cells for the README, committed with the script that renders them
figures: layout
	klayout -zz -r scripts/layout_png.py

rtl: $(SEARCH)

# The search logic as the transistor benches co-simulate it: Verilator through ngspice's vlnggen,
# which runs in the simulator's own process and checks nothing itself, so the library must exist
$(SEARCH): rtl/kasor_search.sv benches/logic/kasor_search_cosim.v
	@mkdir -p $(@D)
	rm -rf $(@D)/kasor_search_cosim_obj_dir $@
	cd $(@D) && ngspice -b vlnggen $(CURDIR)/benches/logic/kasor_search_cosim.v $(CURDIR)/rtl/kasor_search.sv > vlnggen.log 2>&1
	@test -f $@ || { cat $(@D)/vlnggen.log; echo "vlnggen built no $@"; exit 1; }

# The search logic's bench around the model and its reset test, as the logic and reset benches run them
logic:
	SIGNOFF_DIR=$(BUILD)/logic sh benches/logic/run.sh logic_bench
	SIGNOFF_DIR=$(BUILD)/reset sh benches/logic/run.sh reset_bench

# The search logic through the stock OpenROAD flow, with the figures of the flow bench
flow:
	bash flow/run.sh $(BUILD)/flow
	$(PYTHON) scripts/flow_figures.py $(BUILD)/flow

# The datasheet's electrical table and curves, from the run folders of a whole signoff run (RUN) of
# the commit COMMIT. The plots need Debian's matplotlib, for the system's Python.
RUN ?= $(BUILD)/signoff/kasor
COMMIT ?= $(shell git rev-parse --short HEAD)
PLOT_PYTHON := /usr/bin/python3
datasheet:
	$(PLOT_PYTHON) -c 'import matplotlib' 2>/dev/null || \
	  { apt-get install -y --no-install-recommends python3-matplotlib >/dev/null || \
	    { apt-get update >/dev/null && apt-get install -y --no-install-recommends python3-matplotlib >/dev/null; }; }
	$(PLOT_PYTHON) scripts/datasheet.py --run $(RUN) --commit $(COMMIT)

# The main job: the whole channel at typical, with the search acting
detect: build
	signoff sim $(CONFIG) detect --corner tt

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# Two runs at a time, as a two-core machine runs them, each ngspice run on one thread (signoff's
# .spiceinit sets num_threads=1). Runs that share the machine slow each other: the trim bench at tt
# took 3.0 minutes alone and 3.8 beside one detect run, and with eight at once about twice the CPU
# time, so fewer runs at a time cost less CPU time
SIGNOFF_JOBS ?= 2
signoff: build
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

core: build
	signoff run -j $(SIGNOFF_JOBS) signoff/core.toml

# Outside CI: the crossings of the specification's ranges, recorded in doc/crossings.md whatever
# the verdict
crossings: build
	git rev-parse --short HEAD > $(BUILD)/crossings.commit
	-signoff run -j $(SIGNOFF_JOBS) crossings/crossings.toml 2>&1 | tee $(BUILD)/crossings.log
	$(PYTHON) scripts/crossings_doc.py --log $(BUILD)/crossings.log --commit $(BUILD)/crossings.commit > $(BUILD)/crossings.md
	mv $(BUILD)/crossings.md doc/crossings.md

# Outside CI: the model bench at each corner, then the search logic around the model over offsets
# and noise seeds, recorded in doc/model-runs.md and model/kasor_model_corners.svh. A bench that
# misses its row still leaves its parameters, and the record keeps the miss.
model-runs: build
	rm -rf $(BUILD)/model
	mkdir -p $(BUILD)/model
	git rev-parse --short HEAD > $(BUILD)/model/commit
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 --out $(BUILD)/model/$$corner \
	    || echo "model bench at $$corner: row missed or run failed"; \
	done
	$(PYTHON) scripts/model_runs.py --runs $(BUILD)/model --commit $(BUILD)/model/commit --corners $(MODEL_CORNERS)

# Outside CI: background tracking around the model at each corner's macros in
# model/kasor_model_corners.svh, recorded in the tracking section of doc/model-runs.md. The commit is
# marked dirty where the tree has uncommitted changes.
track-runs:
	rm -rf $(BUILD)/track
	mkdir -p $(BUILD)/track
	echo $$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain)" || echo -dirty) > $(BUILD)/track/commit
	$(PYTHON) scripts/model_runs.py --track --runs $(BUILD)/track --commit $(BUILD)/track/commit --corners $(MODEL_CORNERS)

# Outside CI: short pulses and overloads at three corners, for the datasheet's statements on the
# smallest charge detected and the time detect stays high after an overload
SHAPE_CORNERS := tt ss_hot ff_cold
shapes: build
	rm -rf $(BUILD)/shapes
	for corner in $(SHAPE_CORNERS); do \
	  signoff sim $(CONFIG) shapes --corner $$corner --samples 0 --out $(BUILD)/shapes/$$corner; \
	done 2>&1 | tee $(BUILD)/shapes.log

test: clean
	$(MAKE) build
	$(MAKE) unit
	$(MAKE) signoff
	$(MAKE) core
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
