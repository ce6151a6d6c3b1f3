# amrod-tank build, tests and sign-off

PYTHON ?= python3
CORNER ?= tt
BUILD := build

.PHONY: all rtl coil tables test cal signoff check clean

all: rtl coil

# calibration logic for d_cosim
rtl: $(BUILD)/rtl/vco_cal_cosim.vvp

$(BUILD)/rtl/vco_cal_cosim.vvp: rtl/vco_cal.sv rtl/vco_cal_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s vco_cal_cosim -o $@ $^

# coil model, committed with its generator
coil: coil/coil.spice

coil/coil.spice: coil/coil.py coil/spiral.toml
	$(PYTHON) coil/coil.py coil/spiral.toml -o $@

# gm/ID and delay tables, committed
tables:
	$(PYTHON) tables/gmid.py --corner $(CORNER)
	$(PYTHON) tables/delay.py --corner $(CORNER)

test: rtl
	$(PYTHON) -m pytest -q tests

# calibrate at typical and print the band and frequencies
cal: rtl
	signoff sim signoff/vco.toml cal --corner $(CORNER) --samples 0

signoff: rtl
	signoff run signoff/vco.toml

clean:
	rm -rf $(BUILD)

# the test command: build, product-code tests, then the whole sign-off
check: all
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	signoff run signoff/vco.toml
