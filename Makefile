# ==============================================================================
# Makefile : builds, runs and signs off the converter
# ==============================================================================

PYTHON      ?= python3
SIGNOFF     ?= signoff
KLAYOUT     ?= klayout
IVERILOG    ?= iverilog
CONTROLLER  := build/controller/controller.vvp
CONFIGS     := $(filter-out %.limits.toml signoff/crossings.toml,$(wildcard signoff/*.toml))
DEMO_INPUTS := -0.4682617,-0.2182617,0.0317383,0.2817383,0.4692383
comma       := ,

MISMATCH_INPUTS  := -0.4682617,0.0317383,0.4692383
MISMATCH_SAMPLES ?= 3
JOBS             ?= 2

export PDK_ROOT     ?= /opt/pdk
export PDK          := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

.PHONY: all test layout drawing layout-plot phases counts controller signoff pytest flow controller-bench demo ron overrange mismatch crossings records residue-curve noise-contributors plot-packages budget clean

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

all: test

test: layout controller signoff pytest

# Every configuration is run whole.  The command's last line is its verdict.
signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

# The controller's self-checking bench and reset test, in Icarus
controller-bench:
	$(PYTHON) tests/controller_bench.py

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# The amplifier and the bank are drawn afresh each time, then the latch-up
# and wide-metal rules are measured on them.  Magic's extraction is merged
# finger by finger into the netlist that the benches simulate.  With its
# extracted key set, signoff extract writes that merged netlist in place of
# Magic's, so Magic's comes through a copy of the configuration without the
# key.  The planted LVS fault builds the drawing alone, since the
# extraction's own match refuses its layout.
layout: drawing
	sed '/^extracted *=/d' signoff/ota.toml > build/ota_magic.toml
	$(SIGNOFF) extract build/ota_magic.toml ota
	$(PYTHON) scripts/merge_extracted.py build/extracted/ota.spice build/extracted/ota_merged.spice
	sed '/^extracted *=/d' signoff/bank.toml > build/bank_magic.toml
	$(SIGNOFF) extract build/bank_magic.toml bank
	$(PYTHON) scripts/merge_extracted.py build/extracted/bank.spice build/extracted/bank_merged.spice

drawing:
	$(KLAYOUT) -zz -r layout/ota.py
	$(PYTHON) layout/rules.py build/gds/ota.gds ota
	$(KLAYOUT) -zz -r layout/bank.py
	$(PYTHON) layout/rules.py build/gds/bank.gds bank

layout-plot: layout
	PLOT_GDS=build/gds/ota.gds PLOT_PNG=doc/plots/ota_layout.png $(KLAYOUT) -zz -r layout/plot.py
	PLOT_GDS=build/gds/bank.gds PLOT_PNG=doc/plots/bank_layout.png $(KLAYOUT) -zz -r layout/plot.py

# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------

# convert runs the compiled controller through d_cosim.
controller: $(CONTROLLER)

$(CONTROLLER): rtl/controller.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Controller through the stock OpenROAD flow
# ------------------------------------------------------------------------------

# Prints the routed controller's worst slacks and route violations.
flow:
	$(PYTHON) flow/run.py

# ------------------------------------------------------------------------------
# Main job and longer runs, outside CI
# ------------------------------------------------------------------------------

# The command's own status judges every row of convert, model_agreement too,
# so the target reads the codes and fails only when a conversion gave none.
demo: $(CONTROLLER)
	@mkdir -p build
	@$(MAKE) --no-print-directory -s layout > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@echo "converting $(DEMO_INPUTS) V at the typical corner"
	@$(SIGNOFF) sim signoff/chordcycle.toml convert --corner typ --at vin_diff=$(DEMO_INPUTS) > build/demo.log 2>&1 || true
	@sed -n 's/^convert typ vin_diff=\([^:]*\):.* code=\([0-9]*\), ideal_code=\([0-9-]*\),.*/\1 \2 \3/p' build/demo.log > build/demo.codes
	@printf '%12s  %6s  %10s\n' "input (V)" "code" "ideal code"
	@awk '{ printf "%12s  %6s  %10s\n", $$1, $$2, $$3 }' build/demo.codes
	@test $$(wc -l < build/demo.codes) -eq $(words $(subst $(comma), ,$(DEMO_INPUTS))) \
	    || { echo "demo: a conversion gave no code, see build/demo.log"; exit 1; }

# Both rows judge against an ideal code beyond the range, so the command's
# own status fails here.  The target reads the codes themselves, and a run
# that prints no code fails it.
overrange: layout $(CONTROLLER)
	mkdir -p build
	$(SIGNOFF) sim signoff/chordcycle.toml convert --corner typ --at vin_diff=-0.6,0.6 | tee build/overrange.log
	grep -q "vin_diff=-0.6:.* code=0," build/overrange.log
	grep -q "vin_diff=0.6:.* code=1023," build/overrange.log
	@echo "over-range inputs give codes 0 and 1023"

# The untrimmed offset and gain error of the converter with mismatch, from
# the codes of a few inputs at a few seeds.  The command also runs each
# input without mismatch and judges the typical rows, and model_agreement
# has no figure until the model exists, so its status is not the verdict.
# The measurement fails when any run gave no code.
mismatch: layout $(CONTROLLER)
	mkdir -p build
	-$(SIGNOFF) sim signoff/chordcycle.toml convert --corner typ -j $(JOBS) --out build/mismatch \
	    --samples $(MISMATCH_SAMPLES) --at vin_diff=$(MISMATCH_INPUTS) | tee build/mismatch.log
	$(PYTHON) scripts/converter_errors.py build/mismatch/spec/convert \
	    --inputs=$(MISMATCH_INPUTS) --samples $(MISMATCH_SAMPLES) > build/mismatch_errors.txt; \
	    status=$$?; cat build/mismatch_errors.txt; exit $$status

# Each block's bench at the crossings of process, supply, temperature and
# passives.  Its own configuration stays out of CONFIGS, so CI never runs it.
crossings: layout $(CONTROLLER)
	mkdir -p build
	{ $(SIGNOFF) run signoff/crossings.toml -j $(JOBS); echo $$? > build/crossings.status; } | tee build/crossings.log
	@exit $$(cat build/crossings.status)

# Records too long for CI, on the model: the model bench at every corner,
# nominal and with mismatch, writes its parameters, and the records read
# them for linearity, spectra and the untrimmed offset and gain error.
RECORD_SAMPLES ?= 10

records: layout plot-packages
	mkdir -p build
	-$(SIGNOFF) sim signoff/chordcycle.toml model -j $(JOBS) --samples $(RECORD_SAMPLES) --out build/records \
	    > build/records_sim.log
	$(PYTHON) -m model.records build/records/spec/model --plots doc/plots | tee build/records.txt

# The model's residue curve is the residue_curve bench once at each model
# corner without mismatch, on the extracted amplifier, written with the
# sha256 of its sources.  It takes about 3.5 CPU-minutes with the
# extraction, 70 CPU-seconds a corner.  Run it after any change to the
# stage's cells and commit the file, since a test fails on a curve older
# than its sources.
CURVE_CORNERS := typ,slow_cold,fast_hot
CURVE_JOBS    ?= 3

residue-curve: layout
	mkdir -p build
	$(SIGNOFF) sim signoff/chordcycle.toml residue_curve --corner $(CURVE_CORNERS) -j $(CURVE_JOBS) \
	    --out build/residue_curve > build/residue_curve.log 2>&1 || { cat build/residue_curve.log; exit 1; }
	$(PYTHON) scripts/write_residue_curve.py build/residue_curve/spec/residue_curve \
	    --corners $(CURVE_CORNERS) --out model/residue_curve.csv

# The held residue's noise at fast_hot, ranked by silencing one group of
# devices at a time in amp_offset's .noise on the schematic, about 40
# CPU-seconds.
noise-contributors:
	mkdir -p build
	$(SIGNOFF) sim signoff/chordcycle.toml amp_offset --schematic --samples 0 --corner fast_hot \
	    --out build/noise > build/noise_sim.log 2>&1 || { cat build/noise_sim.log; exit 1; }
	$(PYTHON) scripts/noise_contributors.py build/noise/spec/amp_offset/fast_hot --jobs $(JOBS) \
	    > build/noise_contributors.txt; status=$$?; cat build/noise_contributors.txt; exit $$status

# The plots need matplotlib, which CI does not use, so these targets install
# it themselves.
PLOT_PACKAGES := matplotlib==3.11.2

plot-packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check "$(PLOT_PACKAGES)"

ron: doc/plots/ron.png

doc/plots/ron.png: benches/ron.sp cells/tgate.spice scripts/plot_ron.py | plot-packages
	mkdir -p build/ron
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/ron/
	cd build/ron && ngspice -b ../../benches/ron.sp > ron.log 2>&1 || { cat ron.log; exit 1; }
	$(PYTHON) scripts/plot_ron.py build/ron/ron.txt $@

budget:
	$(PYTHON) -m budget

# Edges and non-overlaps of the phases block at the three corners and both
# temperature ends, about 8 CPU-minutes.
phases:
	mkdir -p build
	$(SIGNOFF) sim signoff/chordcycle.toml phases --corner typ,slow_cold,fast_hot --at temp=-20,105 \
	    -j $(JOBS) --out build/phases | tee build/phases.log

# Runs, analysis time, Newton iterations and MOSFET instances per bench of
# the last sign-off of the converter.
counts:
	$(PYTHON) scripts/ci_counts.py build/signoff/chordcycle/spec
	$(PYTHON) scripts/ci_counts.py build/signoff/bank/spec

clean:
	rm -rf build
