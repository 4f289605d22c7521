# ---------------------------------------------------------------------------
# Makefile : Echela VGA build, tests and sign-off
# ---------------------------------------------------------------------------
SHELL      := /bin/bash
PYTHON     ?= python3
SIGNOFF    ?= signoff
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES     := vga_att vga_cc vga_core vga_load vga_inj vga_cmfb vga_bias
NETLISTS   := $(LEAVES:%=build/netlist/%.spice)
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES    := tran ac iip3 supply wake

.PHONY: all sheets netlist rtl test check typical blocks headroom linearity clean

all: netlist rtl

# ---- table-drawn sheets ----------------------------------------------------
DRAWN      := vga_core vga_load vga_inj vga_cmfb vga_bias

sheets:
	@for leaf in $(DRAWN); do $(PYTHON) xschem/draw/$$leaf.py xschem/$$leaf.sch || exit 1; done

# ---- schematics to SPICE ---------------------------------------------------
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D)
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# ---- sequencer for d_cosim -------------------------------------------------
rtl: build/rtl/vga_seq_cosim

build/rtl/vga_seq_cosim: rtl/vga_seq.sv rtl/vga_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# ---- tests and sign-off ----------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

check: all test
	@for config in $(CONFIGS); do \
	    echo "==== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# typical-corner figures of every bench, schematic
typical: all
	@for bench in $(BENCHES); do \
	    echo "==== $$bench (tt, schematic)"; \
	    $(SIGNOFF) sim signoff/vga.toml $$bench --corner tt --schematic || exit 1; \
	done

# block benches and headroom, outside CI
BLOCKS     := att cc core cmfbloop bias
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
	$(PYTHON) doc/tools/linearity_plot.py build/linearity doc/linearity.png

clean:
	rm -rf build
