# calibration logic, run from the project root

PYTHON ?= python3
LOGIC_BUILD := build/logic
LOGIC_SOURCES := rtl/sar_search.sv
LOGIC_IVERILOG := iverilog -g2012 -Wall -Wno-timescale
LOGIC_COSIM_TARGETS := 0 5 16 24 31
LOGIC_COSIM_MINUTES := 10

.PHONY: logic logic-check logic-test logic-synth logic-cosim logic-clean

logic: $(LOGIC_BUILD)/sar_cosim.vvp

logic-check: logic-test logic-synth logic-cosim

# sar_cosim.sv goes first so that its timescale covers sar_search
$(LOGIC_BUILD)/sar_cosim.vvp: rtl/sar_cosim.sv $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -s sar_cosim -o $@ $^

# the sign-off's logic bench: self-checking testbench and reset test
logic-test: tests/cases/sar_tb.sv tests/cases/sar_reset_tb.sv $(LOGIC_SOURCES)
	@mkdir -p $(LOGIC_BUILD)/bench
	@SIGNOFF_DIR=$(LOGIC_BUILD)/bench $(PYTHON) benches/logic.py > $(LOGIC_BUILD)/bench.log; status=$$?; \
	cat $(LOGIC_BUILD)/bench.log; test $$status -eq 0 && grep -qx 'failures = 0' $(LOGIC_BUILD)/bench.log && \
	grep -qx 'unknown_outputs = 0' $(LOGIC_BUILD)/bench.log

logic-synth: $(LOGIC_SOURCES)
	@mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/synth.log -p "read_slang $(LOGIC_SOURCES); synth -top sar_search; \
	select -assert-none t:\$$_DLATCH_* t:\$$_DLATCHSR_* t:\$$_SR_*; check -assert; stat"

# one search per ngspice process: libvvp cannot start a second simulation
# in the same process, so alterparam and reset would leave the logic dead.
logic-cosim: $(LOGIC_BUILD)/sar_cosim.vvp tests/cases/sar_cosim_test.sp circuits/lna_top.spice
	@test -n "$$PDK_ROOT" || { echo "logic-cosim: PDK_ROOT is not set" >&2; exit 1; }
	@root=$(CURDIR); passed=0; failed=0; \
	for target in $(LOGIC_COSIM_TARGETS); do \
	  run=$(LOGIC_BUILD)/cosim/target$$target; rm -rf $$run; mkdir -p $$run; \
	  cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$run/; \
	  ln -s $(abspath $(LOGIC_BUILD))/sar_cosim.vvp $$run/sar_cosim.vvp; \
	  sed -e 's|sim_args=\["\$$ROOT/build/logic/sar_cosim.vvp"\]|sim_args=["sar_cosim.vvp"]|' \
	      -e "s|^\.include \([a-z_]*\.spice\)|.include $$root/circuits/\1|" circuits/lna_top.spice > $$run/lna_top.spice; \
	  sed -e 's|\$$ROOT/circuits/lna_top.spice|lna_top.spice|' -e "s|\\\$$ROOT|$$root|g" \
	      -e "s|^\.param target=.*|.param target=$$target|" tests/cases/sar_cosim_test.sp > $$run/deck.sp; \
	  (cd $$run && PDK=ihp-sg13g2 timeout $$(( $(LOGIC_COSIM_MINUTES) * 60 )) ngspice -b deck.sp > run.log 2>&1); \
	  if grep -q '^pass: ' $$run/run.log; then \
	    passed=$$((passed + 1)); grep '^pass: ' $$run/run.log; \
	  else \
	    failed=$$((failed + 1)); grep '^fail: ' $$run/run.log || echo "fail: target $$target, no result in $$run/run.log"; \
	  fi; \
	done; \
	echo "cosim: $$passed passed, $$failed failed"; test $$failed -eq 0

logic-clean:
	rm -rf $(LOGIC_BUILD)
