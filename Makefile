SHELL := /bin/bash
export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

BUILD := build
CELLS := $(filter-out $(wildcard cells/*_test.sch),$(wildcard cells/*.sch))
NETLISTS := $(patsubst cells/%.sch,$(BUILD)/netlist/%.spice,$(CELLS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists rtl convert corners test own-tests signoff clean

all: netlists rtl

# NETLISTS
# xschem writes the top level as a comment, so it is made a .subckt here.
$(BUILD)/netlist/%.spice: cells/%.sch xschemrc
	@mkdir -p $(BUILD)/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
	    -o $(BUILD)/netlist -N $*.spice $<
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

netlists: $(NETLISTS)

# CONTROL FOR NGSPICE
$(BUILD)/rtl/tsense_ctrl.vvp: rtl/tsense_ctrl.sv $(wildcard rtl/tsense_ctrl_cosim.sv)
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $^

rtl: $(BUILD)/rtl/tsense_ctrl.vvp

# ONE CONVERSION
convert: netlists rtl
	tclsh benches/convert.tcl

# WHOLE SENSOR AT THE OUTER CORNERS
# Hours of simulation, so kept out of CI. The figures land in build/corners.
corners: netlists rtl
	TSENSE_CORNERS=1 signoff sim signoff/tsense.toml transfer supply \
	    --corner slow_cold,fast_hot --out build/corners

# TESTS
own-tests: netlists rtl
	bash tests/run_tests.sh

signoff: netlists rtl
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: own-tests signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
