export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
SEQ := $(BUILD)/seq/gosmix_seq.spice
LAYOUT := $(BUILD)/layout/gosmix_quadtia.gds
MODEL := $(BUILD)/model/gosmix.osdi
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlists seq layout model picture test crossings seqsim seqflow flatness eye yield settled clean

all: netlists seq layout model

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

layout: $(LAYOUT)

# magic exits 0 after a script error, so the log is searched as well
$(LAYOUT): layout/gosmix_quadtia.tcl layout/extblock.py
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >magic.log 2>&1
	@! grep -E "^Error|couldn't find|Couldn't find|invalid command" $(@D)/magic.log
	@test -s $@
	$(PYTHON_EXE) layout/extblock.py $@

model: $(MODEL)

# openvaf builds for the host cpu unless told otherwise
$(MODEL): model/gosmix.va
	@mkdir -p $(@D)
	openvaf --target_cpu generic -o $@ $<

# the picture is committed, so it is redrawn by hand after a layout change
picture: $(LAYOUT)
	$(PYTHON_EXE) doc/layout_png.py $< doc/layout.png

test: all
	python3 -m pytest -q tests

# outside CI: the shortest benches at the corner crossings, into doc/crossings.rst
crossings: all
	python3 bench/crossings.py -j $(or $(JOBS),4)

# the sequencer's RTL bench in Icarus, and its stock OpenROAD flow into build/seqflow
seqsim:
	python3 bench/seqsim.py

seqflow:
	python3 bench/seqflow.py

# outside CI: records on the fitted model, into doc/
flatness: all
	python3 bench/model_records.py flatness -j $(or $(JOBS),4)

eye: all
	python3 bench/model_records.py eye

yield: all
	python3 bench/model_records.py yield -j $(or $(JOBS),4) --samples $(or $(SAMPLES),100)

# long wake and start-up runs at every corner against the reference core, into doc/settled.rst
settled: all
	python3 bench/settled_records.py -j $(or $(JOBS),8)

clean:
	rm -rf $(BUILD)
