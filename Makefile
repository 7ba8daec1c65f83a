# ------------------------------------------------------------------------
# Makefile  build, one bench, and the full test
# ------------------------------------------------------------------------
CONFIG  ?= signoff/bomreadguard.toml
BENCH   ?= macro_short
CORNER  ?= typical
PYTHON  ?= python3
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all build sim test clean

all: build

# ---------------------------------------------------------------- logic views
build: build/sequencer_cosim.vvp build/gl/sequencer.spice

build/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/sequencer.sv rtl/sequencer_cosim.sv

build/gl/sequencer.v: rtl/sequencer.sv synth/sequencer.ys
	@mkdir -p build/gl
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -s synth/sequencer.ys

build/gl/sequencer.spice: build/gl/sequencer.v scripts/gl2spice.py
	$(PYTHON) scripts/gl2spice.py build/gl/sequencer.v $@

# ---------------------------------------------------------------- benches
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: build
	$(PYTHON) -m pytest -q model tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
