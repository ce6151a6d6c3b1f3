# amrod-tank build, tests and sign-off

PYTHON ?= python3
CORNER ?= tt
BUILD := build

.PHONY: all deps rtl models coil tables test cal calmodel signoff check clean crossings flow

all: rtl models coil layout

# Python packages the scripts, layout and tests import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib gdstk==1.0.2 klayout==0.30.12

# calibration logic for d_cosim
rtl: $(BUILD)/rtl/vco_cal_cosim.vvp

$(BUILD)/rtl/vco_cal_cosim.vvp: rtl/vco_cal.sv rtl/vco_cal_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s vco_cal_cosim -o $@ $^

# Verilog-A tank model for ngspice
models: $(BUILD)/models/vco_tank.osdi

$(BUILD)/models/vco_tank.osdi: models/vco_tank.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# coil model, committed with its generator
coil: coil/coil.spice

coil/coil.spice: coil/coil.py coil/spiral.toml
	$(PYTHON) coil/coil.py coil/spiral.toml -o $@

# gm/ID and delay tables, committed
tables:
	$(PYTHON) tables/gmid.py --corner $(CORNER)
	$(PYTHON) tables/delay.py --corner $(CORNER)

# drawn tank from the kit's PCells; the folder layout/ shares the target's name
.PHONY: layout
layout: $(BUILD)/gds/vco_tank.gds

$(BUILD)/gds/vco_tank.gds: layout/vco_tank.py
	$(PYTHON) layout/vco_tank.py -o $@

test: rtl
	$(PYTHON) -m pytest -q tests

# Calibrate at typical and print the band and frequencies: the model with the
# logic in about a minute, or the transistors in about 8 to 10. Both run at the
# nominal supply and reference alone, leaving out the rows kept at other ones.
NOMINAL := --samples 0 --at vdd=1.2 --at iref_tol=1

calmodel: deps rtl models layout
	signoff sim signoff/vco.toml calmodel --corner $(CORNER) $(NOMINAL)

cal: deps rtl models layout
	signoff sim signoff/vco.toml cal --corner $(CORNER) $(NOMINAL)

# calibration logic through the kit's stock OpenROAD flow, about a CPU minute
flow:
	signoff sim signoff/vco.toml flow --corner tt --samples 0

signoff: rtl models layout
	signoff run signoff/vco_tank.toml
	signoff run signoff/vco.toml

clean:
	rm -rf $(BUILD)

# the test command: build, product-code tests, then the whole sign-off
check: deps all
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	signoff run signoff/vco_tank.toml
	signoff run signoff/vco.toml

# the crossings of the specification's ranges, once, outside CI, each at its
# own supply and the nominal reference. The tail setting is left free, so every
# setting that a row names runs there too.
CROSSINGS := ss_cold_bcs@1.08 ff_hot_low@1.08 ff_hot_wcs@1.32
CROSSING_BENCHES := amp startup presc supply cal

CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach pair,$(CROSSINGS),$(bench).$(pair)))

crossings: rtl models layout $(CROSSING_RUNS:%=crossing-%)
	grep -h "^row" $(BUILD)/crossings/*.log

# One run folder for each bench and corner, so that `make -j N` runs them side
# by side. Each takes its tail settings one at a time, so N sets the cores used.
crossing-%: rtl models layout
	mkdir -p $(BUILD)/crossings
	run=$*; bench=$${run%%.*}; pair=$${run#*.}; corner=$${pair%%@*}; vdd=$${pair##*@}; \
	signoff sim crossings/crossings.toml $$bench -j 1 --corner $$corner --samples 0 --at vdd=$$vdd --at iref_tol=1 \
	  --out $(BUILD)/crossings/$$bench.$$corner > $(BUILD)/crossings/$$bench.$$corner.log 2>&1 \
	  || echo "$$bench at $$corner: a row missed or a run failed, see $(BUILD)/crossings/$$bench.$$corner.log"

# datasheet data and plots, outside CI
# The sweep runs calmodel at tt over the fixed-seed mismatch samples that
# mismatch/mismatch.toml asks for. A missed row or a failed run does not stop
# the target, because the collector records every run with its status.
DATASHEET ?= $(BUILD)/datasheet
DATASHEET_JOBS ?= 3

.PHONY: mismatch datasheet-points datasheet-model datasheet-noise datasheet-data plots

mismatch: rtl models layout
	rm -rf $(DATASHEET)/mismatch
	mkdir -p $(DATASHEET)
	signoff sim mismatch/mismatch.toml calmodel --corner tt -j $(DATASHEET_JOBS) --out $(DATASHEET)/mismatch \
	  > $(DATASHEET)/mismatch.log 2>&1 || echo "mismatch: a row missed or a run failed, see $(DATASHEET)/mismatch.log"
	$(PYTHON) doc/datasheet_data.py mismatch $(DATASHEET)/mismatch/spec/calmodel

# transistor points at tt; cal at the nominal supply only, so its low-supply rows add no run
datasheet-points: rtl models layout
	rm -rf $(DATASHEET)/modelfit $(DATASHEET)/cal
	mkdir -p $(DATASHEET)
	signoff sim signoff/vco.toml modelfit --corner tt --samples 0 --out $(DATASHEET)/modelfit \
	  > $(DATASHEET)/modelfit.log 2>&1 || echo "modelfit: a row missed or a run failed, see $(DATASHEET)/modelfit.log"
	signoff sim signoff/vco.toml cal --corner tt $(NOMINAL) --out $(DATASHEET)/cal \
	  > $(DATASHEET)/cal.log 2>&1 || echo "cal: a row missed or a run failed, see $(DATASHEET)/cal.log"
	$(PYTHON) doc/datasheet_data.py points $(DATASHEET)/modelfit/spec/modelfit/tt $(DATASHEET)/cal/spec/cal/tt_iref_tol_1.0_vdd_1.2

# model curves and calibration trace from the sweep's nominal run
datasheet-model: models
	$(PYTHON) doc/model_curves.py $(DATASHEET)/mismatch/spec/calmodel/tt --work $(DATASHEET)/curves -j $(DATASHEET_JOBS)
	$(PYTHON) doc/datasheet_data.py trace $(DATASHEET)/mismatch/spec/calmodel/tt

# phase-noise terms of the default setting at tt
datasheet-noise: rtl models layout
	rm -rf $(DATASHEET)/pnoise
	mkdir -p $(DATASHEET)
	signoff sim signoff/vco.toml pnoise --corner tt --samples 0 --at vdd=1.2 --at iref_tol=1 --at iset=2 \
	  --out $(DATASHEET)/pnoise > $(DATASHEET)/pnoise.log 2>&1 \
	  || echo "pnoise: a row missed or a run failed, see $(DATASHEET)/pnoise.log"
	$(PYTHON) doc/datasheet_data.py noise $(DATASHEET)/pnoise/spec/pnoise/tt_iref_tol_1.0_iset_2.0_vdd_1.2

# one step at a time, so that no more than DATASHEET_JOBS cores are busy
datasheet-data:
	$(MAKE) mismatch
	$(MAKE) datasheet-points
	$(MAKE) datasheet-model
	$(MAKE) datasheet-noise

# plots from doc/data alone
plots:
	$(PYTHON) doc/plots.py
