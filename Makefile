export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
SEQ := $(BUILD)/seq/gosmix_seq.spice

.PHONY: all netlists seq test crossings clean

all: netlists seq

netlists: $(NETLISTS)

# undo_type memory: parallel xschem runs otherwise drop netlists
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

seq: $(SEQ)

$(SEQ): rtl/gosmix_seq.sv flow/synth_seq.sh flow/seq_spice.py
	bash flow/synth_seq.sh $@

test: all
	python3 -m pytest -q tests

# outside CI: the shortest benches at the corner crossings, into doc/crossings.rst
crossings: all
	python3 bench/crossings.py -j $(or $(JOBS),4)

clean:
	rm -rf $(BUILD)
