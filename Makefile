# ---------------------------------------------------------------------------
# Makefile : Echela VGA build, tests and sign-off
# ---------------------------------------------------------------------------
SHELL      := /bin/bash
VENV       := build/venv
PYTHON     := $(VENV)/bin/python
SIGNOFF    ?= signoff
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES     := vga_att vga_cc vga_core vga_load vga_inj vga_cmfb vga_bias
NETLISTS   := $(LEAVES:%=build/netlist/%.spice)
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES    := tran ac iip3 supply wake cmfb startup

# signoff's command benches run python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup netlist rtl layout osdi model layout-png test check typical seq flow blocks headroom linearity budget laws mismatch crossings plots clean

all: setup netlist rtl layout osdi

# ---- Python environment ----------------------------------------------------
setup: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# ---- schematics to SPICE ---------------------------------------------------
netlist: $(NETLISTS)

# xschem exits without a netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# ---- sequencer for d_cosim -------------------------------------------------
rtl: build/rtl/vga_seq_cosim

build/rtl/vga_seq_cosim: rtl/vga_seq.sv rtl/vga_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# ---- behavioural model ----------------------------------------------------
osdi: build/model/vga.osdi

build/model/vga.osdi: model/vga.va
	@mkdir -p $(@D)
	openvaf $< -o $@ > $(@D)/openvaf.log 2>&1 || { cat $(@D)/openvaf.log; exit 1; }

# each corner's table, committed so that the model runs without the transistors
model: all
	@for corner in $(CORNERS); do \
	    echo "==== model ($$corner, core extracted)"; \
	    $(SIGNOFF) sim signoff/vga.toml model --corner $$corner || exit 1; \
	    cp build/signoff/vga.sim.model/spec/model/$$corner/vga_$$corner.spice model/vga_$$corner.spice; \
	done

# ---- drawn core -----------------------------------------------------------
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/vga_core.gds

build/layout/vga_core.gds: layout/vga_core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/vga_core.log 2>&1
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

layout-png: build/layout/vga_core.gds
	klayout -zz -r doc/tools/layout_png.py -rd gds=$< -rd png=doc/vga_core_layout.png

# ---- tests and sign-off ----------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

check: all test
	@for config in $(CONFIGS); do \
	    echo "==== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "==== rows still open (signoff/pending)"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# typical-corner figures of every bench, on the netlists that sign-off uses
typical: all
	@for bench in $(BENCHES); do \
	    echo "==== $$bench (tt, core extracted)"; \
	    $(SIGNOFF) sim signoff/vga.toml $$bench --corner tt || exit 1; \
	done

# sequencer testbenches in Icarus, and the sequencer through the stock flow
seq: setup
	$(SIGNOFF) sim signoff/vga.toml seq

flow: setup
	$(SIGNOFF) sim signoff/vga.toml flow

# block benches and headroom, outside CI
BLOCKS     := att cc core bias
CORNERS    := tt ss ff

blocks: all
	@for bench in $(BLOCKS); do for corner in $(CORNERS); do \
	    echo "==== $$bench ($$corner, schematic)"; \
	    $(SIGNOFF) sim signoff/vga.toml $$bench --corner $$corner --schematic || exit 1; \
	done; done

headroom: all
	@for corner in $(CORNERS); do \
	    $(SIGNOFF) sim signoff/vga.toml headroom --corner $$corner --schematic || exit 1; \
	done

# IM3 against tone level at 12 dB and the shunt symmetry test, outside CI
linearity: all
	@mkdir -p build/linearity
	set -o pipefail; $(SIGNOFF) sim signoff/vga.toml symmetry --corner tt --schematic | tee build/linearity/symmetry.log
	@for corner in $(CORNERS); do \
	    echo "==== linearity ($$corner, schematic)"; \
	    $(SIGNOFF) sim signoff/vga.toml linearity --corner $$corner --schematic || exit 1; \
	    cp build/signoff/vga.sim.linearity/spec/linearity/$$corner/linearity.json build/linearity/$$corner.json; \
	done
	@for corner in $(CORNERS); do \
	    echo "==== linearity at 100 and 103 MHz ($$corner, schematic)"; \
	    $(SIGNOFF) sim signoff/vga.toml linearity_close --corner $$corner --schematic || exit 1; \
	    cp build/signoff/vga.sim.linearity_close/spec/linearity_close/$$corner/linearity.json build/linearity/$${corner}_103.json; \
	done
	$(PYTHON) doc/tools/linearity_plot.py build/linearity doc/linearity.png

# $(1): a bench run on the schematic at each corner, its JSON record
# copied to build/$(1), and its tables written by echela/$(1).py
define corner_records
	@mkdir -p build/$(1)
	@for corner in $(CORNERS); do \
	    echo "==== $(1) ($$corner, schematic)"; \
	    $(SIGNOFF) sim signoff/vga.toml $(1) --corner $$corner --schematic -j $(2) || exit 1; \
	    cp build/signoff/vga.sim.$(1)/spec/$(1)/$$corner/$(1).json build/$(1)/$$corner.json; \
	done
	$(PYTHON) -m echela.$(1) --tables build/$(1) > build/$(1)/tables.rst
endef

# IM3 budget at 12 dB: attenuator, core and injection apart, outside CI
budget: all
	$(call corner_records,budget,2)

# first-order laws of the cancellation at 12 dB, outside CI
laws: all
	$(call corner_records,laws,1)

# the injection over the ten mismatch samples at tt, each against its own
# draw with Cinj's vtail plates on vss, outside CI
mismatch: all
	@mkdir -p build/mismatch
	set -o pipefail; $(SIGNOFF) sim doc/mismatch/mismatch.toml pairs --corner tt -j 4 | tee build/mismatch/pairs.log

# datasheet curves, outside CI
# Each signoff sim empties its bench's run folder, so every raw file and log
# is copied out before the next corner runs.
PLOTRUNS   := build/plots

plots: all
	@for corner in $(CORNERS); do test -s build/linearity/$$corner.json || \
	    { echo "build/linearity/$$corner.json is missing: run make linearity first"; exit 1; }; done
	@mkdir -p $(PLOTRUNS)
	@for bench in curves noise wake; do for corner in $(CORNERS); do \
	    echo "==== $$bench ($$corner, core extracted)"; \
	    $(SIGNOFF) sim signoff/vga.toml $$bench --corner $$corner || exit 1; \
	    run=build/signoff/vga.sim.$$bench/spec/$$bench/$$corner; \
	    cp $$run/$$bench.raw $(PLOTRUNS)/$${bench}_$$corner.raw || exit 1; \
	    cp $$run/run.log $(PLOTRUNS)/$${bench}_$$corner.log || exit 1; \
	    if [ -f $$run/post.log ]; then cp $$run/post.log $(PLOTRUNS)/$${bench}_$$corner.post; fi; \
	done; done
	$(PYTHON) doc/tools/plots.py $(PLOTRUNS) build/linearity doc
	$(PYTHON) doc/tools/tables.py noise $(PLOTRUNS) --into doc/datasheet.rst
	$(PYTHON) doc/tools/tables.py offset $(PLOTRUNS) --into doc/datasheet.rst

# block benches at the corner crossings, outside CI
CROSSINGS  := ff_low_supply ss_low_passives ff_high_passives ss_high_supply ff_low_supply_cold

crossings: all
	@for bench in att cc core bias cmfb wake ac iip3; do for corner in $(CROSSINGS); do \
	    echo "==== $$bench ($$corner, schematic)"; \
	    $(SIGNOFF) sim doc/crossings/crossings.toml $$bench --corner $$corner --schematic || exit 1; \
	done; done

clean:
	rm -rf build
