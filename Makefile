# sensorpatch_lna

PYTHON ?= python3
SIGNOFF ?= signoff
ALPHA ?= 1.5
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

include rtl/logic.mk

.PHONY: all deps sim size test unit layout flow crossings model datasheet clean

all: logic

# python packages that the measurement code and its tests import
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt
	@mkdir -p build
	@touch $@

# typical-corner record of the whole circuit: power-up, calibration, -40 dBm tone
sim: deps logic layout
	$(SIGNOFF) sim signoff/lna.toml sim --corner tt --samples 0
	@mkdir -p build/sim
	cp build/signoff/lna.sim.sim/spec/sim/tt/sim.png build/sim/sim.png
	@echo "outputs and code: build/sim/sim.png"

# closed-form gain and input impedance beside the simulated values
size: deps
	$(PYTHON) tools/size.py --alpha $(ALPHA)

unit: deps
	$(PYTHON) -m pytest -q tests

test: unit logic logic-check layout
	$(SIGNOFF) run signoff/trim_dac.toml
	$(SIGNOFF) run signoff/dfb_core.toml
	$(SIGNOFF) run signoff/lna.toml

# drawn core: dfb_core and trim_dac as leaf cells, sizes read from their netlists.
# The kit's PCell library writes files of fixed names into the temporary folder as it loads,
# so each run gets a folder of its own, or parallel runs (the fault builds) break each other.
layout:
	@mkdir -p build/layout
	scratch=$$(mktemp -d) && KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$$scratch \
		klayout -zz -r tools/layout.py; status=$$?; rm -rf $$scratch; exit $$status

# stock OpenROAD flow of the search, as the flow bench runs it; reports in build/flow/orfs/
flow: deps
	$(PYTHON) benches/flow.py --out build/flow

# the corners between the sign-off corners, once each, outside CI; results in build/crossings/
CROSSINGS := ss_cold_high ff_hot_low ss_hot_bcs ff_cold_wcs
crossings: deps logic layout
	for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim benches/crossings.toml ac noise op loop bias_loop comparator --corner $$corner --samples 0 \
	    --out build/crossings/$$corner || exit 1; \
	done

# Verilog-A model: OpenVAF build, then the model bench at the typical corner, which compiles its own
# copy into its run folder and reruns the start-up search on the model
model: deps logic layout
	@mkdir -p build/model
	openvaf model/lna.va -o build/model/lna.osdi
	$(SIGNOFF) sim signoff/lna.toml model --corner tt --samples 0 --out build/model/sim

# doc/datasheet.md and its plots from the whole sign-off run in build/signoff, which is made first
# (about 30 minutes) when there is none. The layout is not drawn again for an existing run, because
# the new files would no longer match the hashes that the run recorded.
datasheet: deps
	@if [ ! -f build/signoff/lna/spec/values.csv ]; then \
	  $(MAKE) logic layout && \
	  $(SIGNOFF) run signoff/trim_dac.toml && \
	  $(SIGNOFF) run signoff/dfb_core.toml && \
	  $(SIGNOFF) run signoff/lna.toml || exit 1; \
	fi
	$(PYTHON) tools/datasheet.py

clean:
	rm -rf build
