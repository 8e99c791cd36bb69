SHELL := /bin/bash
export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
# KLayout's Python for the rule measurement
export PYTHON_EXE ?= $(firstword $(wildcard /opt/eda/bin/python3) python3)

BUILD := build
CELLS := $(filter-out $(wildcard cells/*_test.sch),$(wildcard cells/*.sch))
NETLISTS := $(patsubst cells/%.sch,$(BUILD)/netlist/%.spice,$(CELLS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists rtl flow layout extracted layout-picture convert convert-words cost nominal model-params trim-instances accuracy crossings pictures picture-tools curves curve-tools rules test own-tests signoff clean

all: netlists rtl layout flow

# NETLISTS
# xschem writes the top level as a comment, so it is made a .subckt here.
$(BUILD)/netlist/%.spice: cells/%.sch xschemrc
	@mkdir -p $(BUILD)/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
	    -o $(BUILD)/netlist -N $*.spice $<
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

netlists: $(NETLISTS)

# PICTURES
# A PNG of every leaf schematic for doc/, drawn from xschem's SVG by
# rsvg-convert, because ImageMagick's own SVG reader drops the wires and the
# text. The tff and the rings are wide, so they get more pixels. Not run by CI.
PICTURES := $(patsubst cells/%.sch,$(BUILD)/pictures/%.png,$(CELLS))
PICTURE_WIDTH := 1600
$(BUILD)/pictures/tff.png: PICTURE_WIDTH := 2000
$(BUILD)/pictures/ring_ref.png $(BUILD)/pictures/ring_sense.png: PICTURE_WIDTH := 2400

picture-tools:
	@command -v rsvg-convert >/dev/null || { apt-get update && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y librsvg2-bin; }
	@command -v convert >/dev/null || { apt-get update && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y imagemagick; }

$(BUILD)/pictures/%.png: cells/%.sch xschemrc | picture-tools
	@mkdir -p $(BUILD)/pictures $(HOME)/.xschem
	rm -f $(BUILD)/pictures/$*.svg
	xschem -q -x --rcfile xschemrc --tcl 'set dark_colorscheme 0' \
	    --svg --plotfile $(BUILD)/pictures/$*.svg $<
	@test -s $(BUILD)/pictures/$*.svg || { echo "xschem wrote no SVG of $*"; exit 1; }
	rsvg-convert -w 3200 -b white -o $(BUILD)/pictures/$*.full.png $(BUILD)/pictures/$*.svg
	convert $(BUILD)/pictures/$*.full.png -trim +repage -resize $(PICTURE_WIDTH)x \
	    -colors 16 -define png:exclude-chunks=date,time \
	    -set comment "made by make pictures from cells/$*.sch" PNG8:$@

pictures: $(PICTURES)
	cp $(PICTURES) doc/

# The pair cell for doc/rings_layout.png; not run by CI
layout-picture: $(PAIR) | picture-tools
	@mkdir -p $(BUILD)/pictures
	klayout -zz -rd gds=$(PAIR) -rd png=$(BUILD)/pictures/rings_layout.full.png \
	    -r layout/picture.py
	convert $(BUILD)/pictures/rings_layout.full.png -trim +repage -resize 1200x \
	    -colors 16 -define png:exclude-chunks=date,time \
	    -set comment "made by make layout-picture from layout/rings.tcl" PNG8:doc/rings_layout.png

# CURVES
# The datasheet's curves from FROM/build/signoff/tsense/spec, read with that
# folder's own trim/correct.tcl. Not run by CI.
FROM ?= .
curve-tools:
	@command -v gnuplot >/dev/null || { apt-get update && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }

curves: | curve-tools
	tclsh doc/curves.tcl -from $(FROM)

# LAYOUT
# Magic draws both rings from the kit's device generators, in batch mode,
# and the pair cell for the picture.
LAYOUTS := $(BUILD)/layout/ring_ref.gds $(BUILD)/layout/ring_sense.gds
PAIR := $(BUILD)/layout/rings_pair.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
$(LAYOUTS) $(PAIR) &: layout/rings.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $(LAYOUTS) $(PAIR)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rings.tcl </dev/null > $(BUILD)/layout/magic.log 2>&1 || \
	    { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	@grep ': magic drc' $(BUILD)/layout/magic.log
	@for gds in $(LAYOUTS) $(PAIR); do \
	    test -s $$gds || { echo "Magic wrote no $$gds"; exit 1; }; \
	done

layout: $(LAYOUTS) $(PAIR)

# The rings' extracted netlists for runs outside signoff (make convert, cost,
# accuracy); signoff extracts its own.
EXTRACTED := $(BUILD)/extracted/ring_ref.spice $(BUILD)/extracted/ring_sense.spice
$(EXTRACTED) &: $(LAYOUTS) $(NETLISTS) signoff/rings.toml
	signoff extract signoff/rings.toml ring_ref ring_sense

extracted: $(EXTRACTED)

# CONTROL FOR NGSPICE
$(BUILD)/rtl/tsense_ctrl.vvp: rtl/tsense_ctrl.sv $(wildcard rtl/tsense_ctrl_cosim.sv)
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $^

rtl: $(BUILD)/rtl/tsense_ctrl.vvp

# CONTROL THROUGH THE STOCK FLOW
# Routes tsense_ctrl with ORFS in build/flow, or leaves the routed design as
# it is when it is newer than the RTL and the flow's files. The sequence
# bench takes the control's current from it, and the flow bench its figures.
flow:
	bash flow/run.sh

# ONE CONVERSION
# tt and 25 C in the logic view, run in build/convert. VIEW=transistor puts
# the window and counter wholly on transistors. TRIM="GAIN OFFSET CURVE"
# gives a part's own trim words, the nominal words otherwise. The words are
# read before anything is built.
VIEW ?= logic
TRIM ?=
convert-words:
	@tclsh benches/convert.tcl -check -view '$(VIEW)' -trim '$(TRIM)'

convert: convert-words netlists rtl extracted
	tclsh benches/convert.tcl -view '$(VIEW)' -trim '$(TRIM)'

# COST OF THE WHOLE SENSOR
# 1 us at tt and slow_cold in each view, four runs side by side, for the
# README. Run it on an otherwise idle machine.
cost: netlists rtl extracted
	tclsh benches/cost.tcl

# CURVATURE FIT
# The ring pair at each process corner and with the passives opposite to the
# transistors, through a configuration of its own (trim/corners.toml).
nominal: netlists layout
	signoff sim trim/corners.toml ring_pair -j 2 \
	    --corner tt,ss_wcs,ff_bcs,ss_bcs,ff_wcs,sf,fs --out build/curve/runs
	tclsh trim/fit_nominal.tcl build/curve/runs/spec/ring_pair/*/run.log

# MODEL PARAMETERS
# The rings and the LDO at each corner, about 2 CPU-minutes a corner, for
# model/params/, which the logic bench and the trim procedure's test read.
# The model bench makes its own at its corner.
model-params: netlists extracted
	tclsh benches/model_params.tcl tt slow_cold fast_hot

# TRIM INSTANCES
# The trim_cover samples' periods for tests/trim/procedure.test, 30 samples
# at tt, about 10 CPU-minutes, so kept out of CI.
trim-instances: netlists layout
	signoff sim signoff/tsense.toml trim_cover --corner tt -j 2 --out build/trim_instances/trim_cover
	tclsh trim/instances.tcl build/trim_instances/trim_cover/spec/trim_cover/tt_sample_*/run.log

# INTEGRATION ACCURACY OF THE RING PAIR
# 23 runs of the ring pair, two at a time, about 32 CPU-minutes, so kept out
# of CI. The runs land in build/accuracy.
accuracy: netlists extracted
	tclsh benches/ring_accuracy.tcl

# CROSSINGS
# Each block's shortest bench at the crossing corners of benches/crossings.toml,
# about 80 CPU-minutes, so kept out of CI. signoff judges every row there, and
# each corner's figures are in build/crossings/BENCH/spec/values.csv.
# counter_parity starts two ngspice processes a run, so it runs one at a time.
CROSSINGS := slow_hot,fast_cold,fast_hot_low,slow_cold_bcs,fast_hot_wcs
CROSSING_BENCHES ?= ring_pair ldo_loop ldo_start ldo_psr tff_toggle counter_parity window_len
crossings: netlists layout
	@status=0; for bench in $(CROSSING_BENCHES); do \
	    jobs=2; [ $$bench = counter_parity ] && jobs=1; \
	    echo "== $$bench"; \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) \
	        -j $$jobs --out build/crossings/$$bench || status=1; \
	    cat build/crossings/$$bench/spec/values.csv || status=1; \
	done; exit $$status

# RULE MEASUREMENT
# LU.b and the wide-metal spacing on each drawn ring, with KLayout's Python.
rules: $(LAYOUTS)
	$(PYTHON_EXE) layout/rules.py $(LAYOUTS)

# TESTS
own-tests: netlists rtl extracted
	bash tests/run_tests.sh

signoff: netlists rtl layout flow
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: own-tests rules signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
