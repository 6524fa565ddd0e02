# sensorpatch_lna

PYTHON ?= python3
SIGNOFF ?= signoff
ALPHA ?= 1.5
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

# Debian's own Python is externally managed, so the packages go into a virtual environment, which
# comes first on the PATH of every recipe and of the bench commands that signoff starts
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)

include rtl/logic.mk

.PHONY: all deps sim size test unit layout flow crossings rc model datasheet clean

all: logic

# python packages that the measurement code and its tests import
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	test -x $(VENV)/bin/python || python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir -r requirements.txt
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
	cat signoff/pending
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

# the corners between the sign-off corners, once each, outside CI; results in build/crossings/. The
# transistor two-tone runs once at ss_cold_high and ss_hot_bcs, as the plan's linearity budget asks.
# Every corner runs even when one misses a row (the misses stand in signoff/pending), and the target
# ends with status 1 if any run missed a row or failed
CROSSINGS := ss_cold_high ff_hot_low ss_hot_bcs ff_cold_wcs
crossings: deps logic layout
	status=0; \
	for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim benches/crossings.toml ac noise op loop bias_loop comparator --corner $$corner --samples 0 \
	    --out build/crossings/$$corner || status=1; \
	done; \
	$(SIGNOFF) sim benches/crossings.toml twotone --corner ss_cold_high,ss_hot_bcs --samples 0 \
	  --out build/crossings/twotone || status=1; \
	exit $$status

# ac and noise at the four sign-off corners and the four crossings with dfb_core extracted with wire
# resistance, beside the capacitance-only extraction of the sign-off, outside CI; the comparison is
# build/rc/rc_table.md. The wire-resistance copy of the crossings configuration includes the
# wire-resistance copy of the sign-off's. A missed row ends signoff sim with status 1, so the table
# script judges both runs, and a run that crashed leaves values missing, which the script refuses
RC_CORNERS := tt,ss_cold,ss_hot,ff_cold,ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs
rc: deps logic layout
	@mkdir -p build/rc
	sed 's|^layout = "build/layout/dfb_core.gds"$$|&\nparasitics = "rc"|' signoff/lna.toml > build/rc/lna_rc.toml
	grep -q '^parasitics = "rc"$$' build/rc/lna_rc.toml
	sed 's|^include = "signoff/lna.toml"$$|include = "build/rc/lna_rc.toml"|' benches/crossings.toml > build/rc/crossings_rc.toml
	grep -q '^include = "build/rc/lna_rc.toml"$$' build/rc/crossings_rc.toml
	git describe --always --dirty > build/rc/commit
	-$(SIGNOFF) sim build/rc/crossings_rc.toml ac noise --corner $(RC_CORNERS) --samples 0 --out build/rc/resistance
	-$(SIGNOFF) sim benches/crossings.toml ac noise --corner $(RC_CORNERS) --samples 0 --out build/rc/capacitance
	$(PYTHON) tools/rc_table.py build/rc/capacitance build/rc/resistance --output build/rc/rc_table.md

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
