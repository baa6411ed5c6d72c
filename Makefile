# ulutaps: netlists, logic and checks
SHELL := /bin/bash
BUILD := build
PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
export HOME ?= $(CURDIR)/$(BUILD)/home

.PHONY: all netlists logic test lock pytest signoff clean

all: netlists logic

# XSCHEM NETLISTS
# Each netlist runs alone with undo kept in memory, because xschem runs started
# together can exit early or cut a hierarchical netlist short.
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/asap7/*.sym xschem/asap7/cells/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $(notdir $@) $(notdir $<)
	@test -s $@ && grep -q '^\.subckt $*\b' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# LOGIC
logic: $(BUILD)/logic/ulutaps_control.so

$(BUILD)/logic/ulutaps_control.so: rtl/ulutaps_control.sv rtl/ulutaps_cosim.sv
	@mkdir -p $(@D)
	cd $(@D) && rm -rf cosim_obj_dir && ngspice -b $(CURDIR)/benches/logic/vlnggen.sp \
	    > vlnggen.log 2>&1; test -s ulutaps_cosim.so || { cat vlnggen.log; exit 1; }
	mv $(@D)/ulutaps_cosim.so $@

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
	signoff sim signoff/ulutaps.toml loop --corner tt --at fref=4e9
	$(PYTHON) -m ulutaps.plots lock build/signoff/ulutaps.sim.loop doc/lock_transient.png

clean:
	rm -rf $(BUILD)
