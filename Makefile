# ------------------------------------------------------------------------
# Makefile  build, one bench, and the full test
# ------------------------------------------------------------------------
CONFIG  ?= signoff/bomreadguard.toml
BENCH   ?= macro_short
CORNER  ?= typical
VENV    := build/venv
PYTHON  ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all venv build layout benches sim demo devices trim-record trim-access crossings wakeup-corners review plots datasheet test clean

all: build

# ---------------------------------------------------------------- python
# CI's packages; `make plots` adds matplotlib
PACKAGES := pytest numpy klayout

venv: $(VENV)/bin/python

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check $(PACKAGES)

# ---------------------------------------------------------------- logic views
# The gate-level views are the routed netlists of the stock flow, for the
# product and for the fast wake-up count, each with its nets' wire
# capacitance from the flow's SPEF. The fast count is set here for Icarus and
# for the flow alike. Each flow run takes about a CPU minute on one core.
FAST_WAKE   := 4
FLOW_INPUTS := rtl/sequencer.sv $(wildcard flow/*)
FLOW_RESULT  = build/flow/$*/orfs/results/ihp-sg13g2/sequencer/base
VIEWS := build/sequencer_cosim.vvp build/sequencer_fastwake_cosim.vvp \
         build/gl/sequencer.spice build/gl/sequencer_fastwake.spice

build: $(VIEWS) layout

build/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/sequencer.sv rtl/sequencer_cosim.sv

build/sequencer_fastwake_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p build
	iverilog -g2012 -P sequencer_cosim.WAKE_CYCLES=$(FAST_WAKE) -o $@ rtl/sequencer.sv rtl/sequencer_cosim.sv

build/flow/sequencer/routed.v: $(FLOW_INPUTS)
	TMPDIR=/tmp flow/run.sh build sequencer

build/flow/sequencer_fastwake/routed.v: $(FLOW_INPUTS)
	TMPDIR=/tmp flow/run.sh build sequencer_fastwake WAKE_CYCLES=$(FAST_WAKE)

build/gl/%.spice: build/flow/%/routed.v scripts/gl2spice.py
	$(PYTHON) scripts/gl2spice.py $< $@ --name $* --ports-from $(FLOW_RESULT)/1_2_yosys.v \
	  --liberty $(LIBERTY) --spef $(FLOW_RESULT)/6_final.spef

# ---------------------------------------------------------------- layout
# Each drawn leaf is placed by its own KLayout script from the kit's PCells.
# The column's script also draws the replica column, from the same cell.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
COLUMN_LAYOUTS := build/gds/column.gds build/gds/replica_column.gds
LAYOUTS := $(sort $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py)) $(COLUMN_LAYOUTS))

EXTRACTIONS := build/extracted/column.spice build/extracted/replica_column.spice

layout: $(LAYOUTS) $(EXTRACTIONS)

# The kit's PCell library writes a fixed file name in the temporary folder, so
# two layout builds at once (two planted faults) each get a folder of their own.
build/gds/%.gds: layout/%.py
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) $(KLAYOUT) -r $<
	@test -s $@ || { echo "layout: $< wrote no $@" >&2; exit 1; }

$(COLUMN_LAYOUTS) &: layout/column.py
	@mkdir -p build/gds build/tmp/column
	TMPDIR=$(abspath build/tmp/column) $(KLAYOUT) -r $<
	@for gds in $(COLUMN_LAYOUTS); do test -s $$gds || { echo "layout: $< wrote no $$gds" >&2; exit 1; }; done

# The capacitance-only extractions of both columns, against which the array
# loads typed in benches/lib/array_loads.spice are compared
# (tests/test_array_loads.py)
$(EXTRACTIONS) &: $(COLUMN_LAYOUTS)
	signoff extract signoff/column.toml column replica_column
	@for netlist in $(EXTRACTIONS); do test -s $$netlist || { echo "layout: no $$netlist" >&2; exit 1; }; done

# ---------------------------------------------------------------- benches
# The whole-macro decks are typed out by their generator and committed.
benches:
	$(PYTHON) benches/gen_macro.py

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The whole macro writes and reads both patterns at typical and prints each word read.
demo: build
	signoff sim $(CONFIG) macro_rw --corner typical
	@grep -h "read cycle" build/signoff/bomreadguard.sim.macro_rw/spec/macro_rw/typical/run.log

# ---------------------------------------------------------------- model records
# The margin model's trim choice at typical (doc/trim_record.rst) and the
# bitline model's split and access time over the codes at slow
# (doc/trim_access.rst). Each record is copied, failures too.
TRIM_RUN   := build/signoff/bomreadguard.sim.trim_choice/spec/trim_choice/typical
ACCESS_RUN := build/signoff/bomreadguard.sim.trim_access/spec/trim_access/slow

trim-record: build
	signoff sim $(CONFIG) trim_choice --corner typical; status=$$?; \
	  cp $(TRIM_RUN)/trim_record.rst doc/trim_record.rst || exit 1; exit $$status

trim-access: build
	signoff sim $(CONFIG) trim_access --corner slow; status=$$?; \
	  cp $(ACCESS_RUN)/trim_access.rst doc/trim_access.rst || exit 1; exit $$status

# Square-law fit of the cell devices at every corner, for the static read model
devices: build
	signoff sim $(CONFIG) device_fit --corner typical,slow,fast,sf_cold,fs_hot --samples 0 \
	  --out build/signoff/devices
	$(PYTHON) scripts/device_table.py build/signoff/devices/spec/device_fit model/devices.toml

# ---------------------------------------------------------------- records outside CI
# Each run prints every figure, failures too, into build/records/, and the
# committed records in doc/ quote them with the run's date. The crossing
# tables of doc/crossings.rst are rewritten from the run's logs.
JOBS      ?= 4
CROSSINGS := ss_cold,ff_hot_low,ff_wcs,ss_bcs,tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high
BLOCK_BENCHES := cell_rsnm cell_wm cell_vmin wlgen_trim wlgen_loop wlgen_startup column_rw column_split \
                 sense_resolve sense_offset decoder_wordline power_switch_droop logic_phases macro_short

crossings: build
	@mkdir -p build/records
	signoff sim benches/crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  -j $(JOBS) --out build/signoff/crossings > build/records/crossings.log 2>&1; \
	  status=$$?; cat build/records/crossings.log; \
	  $(PYTHON) scripts/crossings_record.py || exit 1; exit $$status

WAKEUP_CORNERS ?= slow,fast,sf_cold,fs_hot

wakeup-corners: build
	@mkdir -p build/records
	signoff sim benches/wakeup_corners.toml macro_wakeup --corner $(WAKEUP_CORNERS) \
	  -j $(JOBS) --out build/signoff/wakeup_corners > build/records/wakeup_corners.log 2>&1; \
	  status=$$?; cat build/records/wakeup_corners.log; exit $$status

# ---------------------------------------------------------------- waveforms and plots
# The review reads the macro_rw probes of the last whole run. `make plots`
# draws them into doc/ (typical) with both layouts and the datasheet's curves
# from the same run's folders. It adds matplotlib to the venv, which CI
# never installs.
RUNS    := build/signoff/bomreadguard/spec
RW_WAVE := $(RUNS)/macro_rw/typical/macro_rw_wave.txt

review:
	$(PYTHON) scripts/wave_review.py $(RW_WAVE)

plots: venv layout
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check matplotlib
	$(VENV)/bin/python scripts/wave_review.py $(RW_WAVE) --plot doc/macro_rw_wave.png
	$(VENV)/bin/python scripts/plot_datasheet.py --runs $(RUNS) --out doc
	$(VENV)/bin/python scripts/plot_layout.py build/gds/column.gds doc/column_layout.png --title "critical column" --width 320
	$(VENV)/bin/python scripts/plot_layout.py build/gds/wl_generator.gds doc/wl_generator_layout.png --title "wordline rail generator" --width 900

# The datasheet's characteristics tables, from the last whole run
DATASHEET_RUN ?= the last signoff run in build/signoff/bomreadguard

datasheet:
	$(PYTHON) scripts/datasheet_tables.py $(RUNS) doc/datasheet_characteristics.rst \
	  --run "$(DATASHEET_RUN)"

test: build
	$(PYTHON) -m pytest -q model tests
	$(PYTHON) scripts/ihp_rules.py $(LAYOUTS)
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done
	$(MAKE) review

clean:
	rm -rf build
