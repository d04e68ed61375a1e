PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/rtl/correction_cosim.vvp

.PHONY: all setup rtl adc crossed test clean

all: rtl

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

rtl: $(COSIM)

# The model of the correction logic that ngspice's d_cosim runs in the converter benches
$(COSIM): rtl/correction.sv tb/correction_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ tb/correction_cosim.sv rtl/correction.sv

adc: setup rtl
	signoff sim signoff/itaro_flip.toml adc --corner tt | grep -E "sndr_db|sfdr_db|power_mw|cm_error_mv|^adc"

# Each block's shortest bench at the crossed corners, outside CI; writes doc/crossed_corners.rst
crossed: setup rtl
	$(PYTHON) tools/crossed.py --jobs $(or $(JOBS),4)

test: setup rtl
	$(PYTHON) -m pytest
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
