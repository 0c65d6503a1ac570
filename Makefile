# neeradix build and run targets

CONFIG := signoff/neeradix.toml
CROSSINGS := crossings/neeradix-crossings.toml
CROSSING_CORNERS := slow,slow_1v89,fast_1v71,slow_passives_low,fast_passives_high,fast_cold,slow_hot
SIGNOFF_CORES ?= 8
PYTHON_EXE ?= /opt/eda/bin/python3
RTL := $(sort $(wildcard rtl/*.sv))
LOGIC := build/logic/neeradix_cosim.vvp
PATTERN := build/logic/settling_pattern.vvp

.PHONY: all logic typ corners mc crossings test synth flow signoff layout extraction pex spectrum plots clean

all: logic

# Compile logic for co-simulation
logic: $(LOGIC) $(PATTERN)

$(LOGIC): $(RTL) bench/cosim/neeradix_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -s $(basename $(notdir $@)) -o $@ $^

$(PATTERN): bench/patterns/settling_pattern.sv
	mkdir -p build/logic
	iverilog -g2012 -s $(basename $(notdir $@)) -o $@ $^

# Converter at the typical corner
typ: logic
	signoff sim $(CONFIG) converter --corner tt --samples 0

# Self-checking bench around the real-number model, with the reset test
.PHONY: model
model:
	signoff sim $(CONFIG) logic --corner tt --samples 0

# Converter, comparator and stage at every corner
corners: logic
	signoff sim $(CONFIG) converter --corner tt,slow,fast --samples 0
	signoff sim $(CONFIG) comparator stage --corner tt,slow,fast --samples 0

# Mismatch samples
mc: logic
	signoff sim $(CONFIG) converter --corner tt --samples 3
	signoff sim $(CONFIG) comparator stage --corner tt --samples 30

# Shortest bench of each block at the crossing corners, outside CI
crossings: logic
	signoff sim $(CROSSINGS) switches loop comparator stage wake powerdown timing --corner $(CROSSING_CORNERS) --samples 0 -j $(SIGNOFF_CORES)

# Tests of the project's own code
test: logic synth
	python3 -m unittest discover -s tests -p 'test_*.py' -v
	bash tests/logic/run.sh

# Synthesis check of the logic
synth:
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p "read_slang $(RTL) --top neeradix_logic; synth -top neeradix_logic; check -assert; select -assert-none t:\$$*latch* t:\$$_DLATCH*; tee -o build/synth/stat.txt stat"
	@grep -i "cells" build/synth/stat.txt | head -1

# Logic through the stock OpenROAD flow
flow:
	bash flow/run.sh build/flow

# Residue stage layout
STAGE := signoff/residue_stage.toml
PEX_CORNERS ?= tt,slow,fast

layout:
	$(PYTHON_EXE) layout/residue_stage.py build/layout/residue_stage.gds

# Stage extraction with each device's fingers merged back into one device.
# The stage's own configuration gives Magic's netlist, which the merge checks
# device by device against the schematic. No configuration names the result
# yet, because it moved the stage's mismatch offsets (Design failures,
# Converter testbench).
STAGE_SCHEMATIC := circuits/residue_stage.sp circuits/ota.sp circuits/capacitor_array.sp

extraction: layout
	signoff extract $(STAGE) residue_stage
	python3 layout/merge_fingers.py build/extracted/residue_stage.spice build/extracted/residue_stage_merged.spice \
		--schematic $(STAGE_SCHEMATIC)

# Settling of the extracted stage beside its schematic, worst step at each
# corner. Both runs go ahead before the exit status is taken, so that both
# figures are printed.
pex: layout
	signoff extract $(STAGE) residue_stage
	rm -rf build/pex
	status=0; \
	signoff sim $(STAGE) stage --corner $(PEX_CORNERS) --out build/pex/extracted || status=1; \
	signoff sim $(STAGE) stage --corner $(PEX_CORNERS) --schematic --out build/pex/schematic || status=1; \
	for netlist in extracted schematic; do \
		awk -F, '$$1 == "settling" && (!($$2 in worst) || $$3 > worst[$$2]) {worst[$$2] = $$3} END {for (corner in worst) print corner "," worst[corner]}' \
			build/pex/$$netlist/spec/values.csv | sort > build/pex/$$netlist.txt || status=1; \
		test -s build/pex/$$netlist.txt || status=1; \
	done; \
	join -t, -a1 -a2 -e missing -o 0,1.2,2.2 build/pex/extracted.txt build/pex/schematic.txt > build/pex/settling.txt; \
	echo "worst settle_ns by corner: extracted, schematic"; \
	tr , ' ' < build/pex/settling.txt; \
	if grep -q missing build/pex/settling.txt; then status=1; fi; \
	exit $$status

# Long calibrated sine records on the model at each corner, outside CI
# Each corner simulates its own model parameters first. The records run two
# corners at a time.
SPECTRUM_CORNERS ?= tt,slow,fast
PLOT_PYTHON ?= /usr/bin/python3

spectrum: logic layout
	NEERADIX_RECORD=long signoff sim $(CONFIG) spectrum --corner $(SPECTRUM_CORNERS) --samples 0 -j 2 --out build/spectrum
	python3 bench/spectrum.py report build/spectrum/spec/spectrum doc/spectrum_results.txt "make spectrum"

# Plots of the long records and of the last whole sign-off run
plots:
	$(PLOT_PYTHON) doc/plots.py build/spectrum/spec/spectrum build/signoff/neeradix/spec doc

# Whole sign-off
signoff: logic
	signoff run $(CONFIG) -j $(SIGNOFF_CORES)

clean:
	rm -rf build
