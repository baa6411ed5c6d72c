# ulutaps: netlists, logic and checks
SHELL := /bin/bash
BUILD := build
PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
export HOME ?= $(CURDIR)/$(BUILD)/home
# Decks that ran once in this build are not run again (ulutaps/memo.py); a copy of the project that signoff
# makes for a fault finds the same folder through this variable.
export ULUTAPS_MEMO ?= $(CURDIR)/$(BUILD)/memo

.PHONY: all netlists logic model test lock pytest signoff sweeps monitor agree drift clean

all: netlists logic model

# XSCHEM NETLISTS
# Each netlist runs alone with undo kept in memory, because xschem runs started
# together can exit early or cut a hierarchical netlist short. A netlist holds
# copies of the cells it instantiates, so it depends on every schematic.
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym xschem/asap7/*.sym xschem/asap7/cells/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $(notdir $@) $(notdir $<)
	@test -s $@ && grep -q '^\.subckt $*\b' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# LOGIC
# vlnggen names its output after the first *.v argument, hence the link to the
# wrapper. The cosim vectors stay within 32 bits, the widest port that
# ngspice's Verilator shim carries.
LOGIC_RTL := rtl/ulutaps_control.sv rtl/ulutaps_cosim.sv
LOGIC_TOP_RTL := rtl/ulutaps_control.sv rtl/ulutaps_sync.sv rtl/ulutaps_reset_sync.sv rtl/ulutaps_word_sync.sv \
    rtl/ulutaps_registers.sv rtl/ulutaps_logic.sv

logic: $(BUILD)/logic/ulutaps_control.so $(BUILD)/logic/ulutaps_logic.so

$(BUILD)/logic/ulutaps_control.so: $(LOGIC_RTL)
	@mkdir -p $(@D)
	ln -sfn $(abspath rtl/ulutaps_cosim.sv) $(@D)/ulutaps_cosim.v
	cd $(@D) && rm -rf ulutaps_cosim_obj_dir ulutaps_cosim.so && \
	    ngspice vlnggen -- --top-module ulutaps_cosim -Wall \
	    ulutaps_cosim.v $(abspath rtl/ulutaps_control.sv) > vlnggen.log 2>&1; \
	    test -s ulutaps_cosim.so || { cat vlnggen.log; exit 1; }
	grep -qx 'VL_DATA(,inputs,31,0)' $(@D)/ulutaps_cosim_obj_dir/inputs.h
	grep -qx 'VL_DATA(,outputs,27,0)' $(@D)/ulutaps_cosim_obj_dir/outputs.h
	mv $(@D)/ulutaps_cosim.so $@

# The whole logic with its registers builds in a folder of its own, because
# vlnggen writes into the current one.
$(BUILD)/logic/ulutaps_logic.so: $(LOGIC_TOP_RTL) rtl/ulutaps_logic_cosim.sv
	@mkdir -p $(@D)/ulutaps_logic
	ln -sfn $(abspath rtl/ulutaps_logic_cosim.sv) $(@D)/ulutaps_logic/ulutaps_logic_cosim.v
	cd $(@D)/ulutaps_logic && rm -rf ulutaps_logic_cosim_obj_dir ulutaps_logic_cosim.so && \
	    ngspice vlnggen -- --top-module ulutaps_logic_cosim -Wall \
	    ulutaps_logic_cosim.v $(abspath $(LOGIC_TOP_RTL)) > vlnggen.log 2>&1; \
	    test -s ulutaps_logic_cosim.so || { cat vlnggen.log; exit 1; }
	grep -qx 'VL_DATA(,inputs,26,0)' $(@D)/ulutaps_logic/ulutaps_logic_cosim_obj_dir/inputs.h
	grep -qx 'VL_DATA(,outputs,31,0)' $(@D)/ulutaps_logic/ulutaps_logic_cosim_obj_dir/outputs.h
	mv $(@D)/ulutaps_logic/ulutaps_logic_cosim.so $@

# BEHAVIOURAL MODEL
# OpenVAF builds one OSDI library for each Verilog-A module of the model bench.
MODEL_SOURCES := $(wildcard va/*.va)

model: $(MODEL_SOURCES:va/%.va=$(BUILD)/model/%.osdi)

$(BUILD)/model/%.osdi: va/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@ > $(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }

# CHECKS
pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done

test: pytest signoff

# MAIN JOB
lock: all
	signoff sim signoff/ulutaps.toml loop_whole --corner tt --at fref=4e9
	$(PYTHON) -m ulutaps.plots lock build/signoff/ulutaps.sim.loop_whole doc/lock_transient.png

clean:
	rm -rf $(BUILD)

# CROSSINGS
# The block benches at the crossings of the specification's ranges, run outside CI. The record is
# written whatever the verdict, and the target then fails as the run did. CROSSINGS_BENCHES reruns
# only those benches and joins them to the last whole run.
CROSSINGS_OUT := $(BUILD)/crossings
CROSSINGS_CORES ?= 2
CROSSINGS_BENCHES ?=

.PHONY: crossings

crossings: netlists
	commit=$${CROSSINGS_COMMIT:-$$(git rev-parse --short HEAD)}; \
	changed=$$(git status --porcelain -- xschem benches crossings 2>/dev/null | cut -c4- | tr '\n' ' '); \
	if [ -z "$(CROSSINGS_BENCHES)" ]; then \
	    signoff run crossings/ulutaps_crossings.toml -j $(CROSSINGS_CORES) --out $(CROSSINGS_OUT); status=$$?; \
	    echo "$$commit" > $(CROSSINGS_OUT).commit; \
	    $(PYTHON) -m crossings.report $(CROSSINGS_OUT) --commit "$$commit" --changed "$$changed" || exit 1; \
	else \
	    $(PYTHON) crossings/cut.py $(CROSSINGS_BENCHES) --output $(CROSSINGS_OUT)_cut.toml || exit 1; \
	    signoff run $(CROSSINGS_OUT)_cut.toml -j $(CROSSINGS_CORES) --out $(CROSSINGS_OUT)_cut; status=$$?; \
	    $(PYTHON) -m crossings.report $(CROSSINGS_OUT) $(CROSSINGS_OUT)_cut \
	        --commit "$$(cat $(CROSSINGS_OUT).commit)" "$$commit" --changed "$$changed" || exit 1; \
	fi; \
	exit $$status

# SWEEPS
# Long runs outside CI, each with its own configuration and a record in doc/RECORD.md (generated by
# sweeps/report.py). The record is written whatever the verdict, and the target then fails as the run did.
SWEEPS_CORES ?= 8

# $(call record,RECORD): signoff run of sweeps/ulutaps_RECORD.toml into build/RECORD, then its record
define record
	commit=$$(git rev-parse --short HEAD); day=$$(date -u +%F); \
	changed=$$(git status --porcelain -- xschem spice rtl va benches ulutaps sweeps 2>/dev/null | cut -c4- | tr '\n' ' '); \
	signoff run sweeps/ulutaps_$(1).toml -j $(SWEEPS_CORES) --out $(BUILD)/$(1); status=$$?; \
	$(PYTHON) -m sweeps.report $(BUILD)/$(1) --config sweeps/ulutaps_$(1).toml --record $(1) --commit "$$commit" \
	    --date "$$day" --changed "$$changed" || exit 1; \
	exit $$status
endef

# The 20-seed spacing and static-error runs and the whole transistor loop from its preset start
sweeps: all
	$(call record,sweeps)

# The monitor over mismatch seeds 1 to 20 at every corner
monitor: all
	$(call record,monitor)

# Codes held through the temperature range on transistors, a few thousand CPU-s a corner
drift: all
	$(call record,drift)

# The model against the transistor loop on a reference phase step, about 5,000 CPU-s a corner, outside CI
# and the sweeps.
agree: all
	signoff run sweeps/ulutaps_agree.toml -j $(SWEEPS_CORES) --out $(BUILD)/agree
