PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BACKGROUND := $(filter-out signoff/itaro_flip.toml,$(CONFIGS))
COSIM := build/rtl/correction_cosim.vvp
# Twelve runs side by side on eight cores, each ngspice run on one thread: the long runs that queue behind the
# mismatch samples start sooner, and the rerun of a planted fault gets four runs of its own.
SIGNOFF_JOBS ?= 12

.PHONY: all setup rtl layout layout-plot adc crossed model-sweeps datasheet-runs flow correction-reset correction-bench test
.PHONY: clean

all: rtl

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

rtl: $(COSIM)

# The model of the correction logic that ngspice's d_cosim runs in the converter benches
$(COSIM): rtl/correction.sv tb/correction_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ tb/correction_cosim.sv rtl/correction.sv

# Logic benches and flow, run in signoff's own folder when signoff starts them
SIM_DIR = $(or $(SIGNOFF_DIR),build/sim)
FLOW_DIR = $(or $(SIGNOFF_DIR),build/flow)

correction-reset:
	mkdir -p $(SIM_DIR)
	iverilog -g2012 -o $(SIM_DIR)/correction_reset.vvp tb/correction_reset.sv rtl/correction.sv
	vvp -n $(SIM_DIR)/correction_reset.vvp

correction-bench:
	mkdir -p $(SIM_DIR)
	iverilog -g2012 -o $(SIM_DIR)/correction_bench.vvp tb/correction_bench.sv model/pipeline.sv rtl/correction.sv
	vvp -n $(SIM_DIR)/correction_bench.vvp

flow:
	flow/run.sh $(FLOW_DIR)

# The stage-1 core, drawn by Magic from the kit's generators into build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS := ota1 cmfb1 caps1 switches1 comparator dac_logic

layout: build/layout/stage1.mag

build/layout/stage1.mag: $(wildcard layout/*.tcl)
	rm -rf build/layout
	for block in $(BLOCKS) stage1; do \
		$(MAGIC) layout/$$block.tcl < /dev/null > build/$$block.magic.log 2>&1; \
		grep -E "DRC errors|rror" build/$$block.magic.log; \
		test -f build/layout/$$block.mag || { echo "layout/$$block.tcl wrote no build/layout/$$block.mag"; exit 1; }; \
	done

layout-plot: layout
	$(PYTHON_EXE) tools/plot_layout.py build/layout/stage1.gds doc/stage1_layout.png

adc: setup rtl
	signoff sim signoff/itaro_flip.toml adc --corner tt | grep -E "sndr_db|sfdr_db|power_mw|cm_error_mv|^adc"

# Each block's shortest bench at the crossed corners, outside CI; writes doc/crossed_corners.rst
crossed: setup rtl
	$(PYTHON) tools/crossed.py --jobs $(or $(JOBS),4)

# The model at every corner, outside CI: SNDR against frequency and level and a code-density test. Characterises
# each corner through signoff (about 5 minutes), then writes build/sweeps and the two plots in doc/.
model-sweeps: setup rtl layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plot.txt
	$(PYTHON) model/sweeps.py
	$(PYTHON) tools/plot_sweeps.py build/sweeps --out doc --title "model, make model-sweeps"

# Supply power by block and the first-stage residue transfer at tt on the extracted stage 1, outside CI, then
# doc/residue_transfer.png from the transfer table
TRANSFER_RUN := build/signoff/datasheet.sim.residue_transfer/spec/residue_transfer/tt

datasheet-runs: setup layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plot.txt
	signoff sim benches/datasheet.toml power --corner tt
	signoff sim benches/datasheet.toml residue_transfer --corner tt
	$(PYTHON) tools/plot_residue_transfer.py $(TRANSFER_RUN) --out doc/residue_transfer.png \
		--title "residue_transfer, tt, extracted stage 1"

test: setup rtl layout
	$(PYTHON) -m pytest
	@# The other configurations take a few minutes, so they run beside the converter's, which prints its progress.
	@echo "signoff run on $(BACKGROUND) in the background, logs in build/NAME.signoff.log"
	for config in $(BACKGROUND); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.status ) & \
	done; \
	signoff run -j $(SIGNOFF_JOBS) signoff/itaro_flip.toml; status=$$?; wait; \
	for config in $(BACKGROUND); do \
		name=$$(basename $$config .toml); \
		cat build/$$name.signoff.log; \
		test "$$(cat build/$$name.signoff.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
