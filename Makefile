# Olesig build
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
export PDK_ROOT PDK
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CELLS := ct_ota ct_integrator sc_ota sc_integrator comparator clock_gen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/cosim/olesig_cosim.so

.PHONY: all setup netlists cosim loop layout layout-picture test check signoff main timing crossed crossed-runs spectra spectra-runs clean

all: netlists cosim loop layout

# Python packages of the scripts and tests; xschem wants a folder in HOME
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p "$(HOME)/.xschem"

netlists: $(NETLISTS)

# One .subckt a file: xschem writes the whole hierarchy, and only the cell's own definition is kept,
# because signoff supplies every listed cell once.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist/full "$(HOME)/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o ../build/netlist/full -N $*.spice $*.sch
	awk -v cell=$* 'tolower($$1)==".subckt" && $$2==cell {keep=1} keep {print} keep && tolower($$1)==".ends" {keep=0}' \
	  build/netlist/full/$*.spice > $@
	@grep -qi '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

cosim: $(COSIM)

# vlnggen names the library after the first .v file. It is built aside and moved in, because a running
# simulation keeps the old file mapped.
$(COSIM): rtl/olesig_sequencer.sv rtl/olesig_cosim.v
	@mkdir -p build/cosim
	rm -rf build/cosim/new && mkdir -p build/cosim/new
	cd build/cosim/new && ngspice vlnggen ../../../rtl/olesig_sequencer.sv ../../../rtl/olesig_cosim.v \
	  > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -f build/cosim/new/olesig_cosim.so || { tail -20 build/cosim/new/vlnggen.log; exit 1; }
	mv build/cosim/new/olesig_cosim.so $@

loop:
	$(PYTHON) -m olesig.loop --out build/loop

# The drawn core: Magic writes build/layout/ct_integrator.gds from the netlists
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/ct_integrator.gds

build/layout/ct_integrator.gds: layout/ct_integrator.tcl build/netlist/ct_integrator.spice build/netlist/ct_ota.spice
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ct_integrator.tcl \
	  < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q '^cell ct_integrator:' build/layout/magic.log || { grep -i -m5 'error' build/layout/magic.log; exit 1; }
	@grep '^cell ct_integrator:' build/layout/magic.log

# Picture of the layout for the documentation
layout-picture: build/layout/ct_integrator.gds
	klayout -zz -r layout/ct_integrator_png.py -rd gds=$< -rd png=doc/ct_integrator_layout.png

test: all
	$(PYTHON) -m pytest -q tests

# What CI runs: everything from source, the tests, and the whole sign-off
check: setup all
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

# Both configurations one after the other, each on every core, and a failure of one does not stop the other.
# Run side by side they put eleven runs on eight cores and stretched every run that started in the first minutes.
signoff: all
	@mkdir -p build
	status=0; \
	signoff run signoff/ct_integrator.toml || status=1; \
	signoff run signoff/olesig.toml || status=1; \
	exit $$status

# Main job: the whole modulator at the typical corner, its bit densities and a plot under build/main
main: setup all
	signoff sim signoff/olesig.toml conversion --corner tt --samples 0 | tee build/main.log
	$(PYTHON) -m olesig.plots build/signoff/olesig.sim.conversion/spec/conversion build/main

# CPU seconds a clock cycle of the whole modulator: the conversion deck cut to 100 cycles, alone at tt
timing: setup all
	$(PYTHON) -m olesig.timing --cycles 100 --out build/timing

# Sequencer checks outside signoff: the Icarus benches (build/sequencer) and the OpenROAD flow (build/flow)
.PHONY: sequencer flow
sequencer:
	$(PYTHON) -m olesig.sequencer --out build/sequencer

flow:
	$(PYTHON) -m olesig.flow --out build/flow

# Each block's shortest bench once at the crossed corners (outside CI); the logs go to build/crossed. Every
# bench and corner is a run of its own with its own folder, so `make -j7 crossed` runs them side by side.
CROSSED_CORNERS := ss_hot ff_cold sf_cold sf_hot fs_cold fs_hot ss_cold_rc_high ff_hot_rc_low
CROSSED_BENCHES := ct_ac ct_switch sc_ac sc_feedback comparator clock_gen rdac_skew
CROSSED_RUNS := $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),$(bench).$(corner)))
CROSSED_SUMMARY ?= build/crossed/summary.txt
crossed: all
	$(MAKE) crossed-runs

crossed-runs: $(CROSSED_RUNS:%=crossed-%)
	cat $(CROSSED_RUNS:%=build/crossed/%.summary) | tee $(CROSSED_SUMMARY)

crossed-%:
	@mkdir -p build/crossed
	@run=$*; bench=$${run%%.*}; corner=$${run#*.}; out=build/crossed/run/$$run; \
	signoff sim records/crossed.toml $$bench --corner $$corner --out $$out > build/crossed/$$run.log 2>&1 \
	  || echo "$$bench $$corner: failed, see build/crossed/$$run.log"; \
	cat $$out/spec/$$bench/*/run.log $$out/spec/$$bench/*/post.log > build/crossed/$$run.run.log 2>/dev/null; \
	echo "$$bench $$corner:" $$(grep -E '^[a-z_0-9]+ = ' build/crossed/$$run.run.log | tr -d ' ' | tr '\n' ' ') \
	  > build/crossed/$$run.summary

# Transistor spectra (outside CI, and never beside a timed run of .ci/run): 2,048 bits at tt with a tone near the
# SNDR peak and with one at fs - 300 kHz, about two hours each, then the model's spread over start phases at the
# same input and length, from the model bench's parameters at tt. `make -j3 spectra` runs the three side by side.
SPECTRA_CORNERS := tt_tone tt_alias
spectra: all
	$(MAKE) spectra-runs

spectra-runs: $(SPECTRA_CORNERS:%=spectra-%) spectra-model
	$(PYTHON) -m olesig.long_spectra compare --model-log build/spectra/model/spec/model/tt/command.log \
	  $(foreach corner,$(SPECTRA_CORNERS),--record build/spectra/run/$(corner)/spec/spectrum/$(corner)) \
	  --out build/spectra

spectra-model:
	@mkdir -p build/spectra
	signoff sim signoff/olesig.toml model --corner tt --out build/spectra/model > build/spectra/model.log 2>&1

spectra-%:
	@mkdir -p build/spectra
	signoff sim records/spectra.toml spectrum --corner $* --out build/spectra/run/$* > build/spectra/$*.log 2>&1

# Datasheet from the report.json of a signoff run, with the spec/values.csv beside it. Later signoff sim runs
# and the model bench's run folder are added as arguments, each with the name of its run, for example
#   make datasheet DATASHEET_REPORT=... DATASHEET_RUN="CI run of commit ..." \
#     DATASHEET_MORE='--values "signoff sim on commit ..." build/run/x/spec/values.csv --model DIR --model-run "..."'
DATASHEET_REPORT ?= build/signoff/olesig/report.json
DATASHEET_RUN ?= sign-off in build/signoff/olesig
DATASHEET_MORE ?=
.PHONY: datasheet
datasheet:
	$(PYTHON) -m olesig.datasheet --report $(DATASHEET_REPORT) --report-run "$(DATASHEET_RUN)" $(DATASHEET_MORE) --out doc

clean:
	rm -rf build

# Real-number model with its testbench and the sequencer, built by Verilator into build/model/olesig_model
MODEL_SOURCES := rtl/olesig_sequencer.sv model/olesig_model.sv model/olesig_model_bench.sv

.PHONY: model model-icarus

all: model

model: build/model/olesig_model

build/model/olesig_model: $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary --timing -O2 -Wno-fatal -Wno-lint -Wno-style --top-module olesig_model_bench \
	  -Mdir build/model/obj -o ../olesig_model $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
	  || { tail -20 build/model/verilator.log; exit 1; }

# The same testbench in Icarus
model-icarus: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -o build/model/olesig_model.vvp $(MODEL_SOURCES)
