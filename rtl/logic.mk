# Calibration logic: co-simulation image, testbench and demonstration deck

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LOGIC_BUILD := $(LOGIC_ROOT)/build/logic
LOGIC_SOURCES := $(LOGIC_ROOT)/rtl/sar_cal_cosim.sv $(LOGIC_ROOT)/rtl/sar_cal.sv
LOGIC_CORNER ?= tt
LOGIC_RUN := $(LOGIC_BUILD)/cosim_$(LOGIC_CORNER)
LOGIC_VERILATOR := $(LOGIC_BUILD)/verilator
LOGIC_VL_SOURCES := $(LOGIC_ROOT)/rtl/sar_cal_vl.sv $(LOGIC_ROOT)/rtl/sar_cal.sv
LOGIC_IMAGE := $(LOGIC_VERILATOR)/sar_cal_vl.so
IVERILOG ?= iverilog
PYTHON ?= python3

.PHONY: logic logic-test logic-cosim logic-check logic-clean logic-image logic-bench

logic: $(LOGIC_BUILD)/sar_cal.vvp logic-image

$(LOGIC_BUILD)/sar_cal.vvp: $(LOGIC_SOURCES)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s sar_cal_cosim -o $@ $(LOGIC_SOURCES)

# Verilator image for the logic bench, and the model from the top Makefile
# vlnggen names its output after the first .v source. With only .sv sources it writes a bare
# ".so", which is renamed. The folder is emptied first because vlnggen stops on a stale inputs.h.
logic-image: $(LOGIC_IMAGE) model

$(LOGIC_IMAGE): $(LOGIC_VL_SOURCES)
	rm -rf $(LOGIC_VERILATOR)
	@mkdir -p $(LOGIC_VERILATOR)
	cd $(LOGIC_VERILATOR) && ngspice vlnggen -- --top-module sar_cal_vl $(LOGIC_VL_SOURCES) > vlnggen.log 2>&1
	mv $(LOGIC_VERILATOR)/.so $@

logic-bench: logic-image
	cd $(LOGIC_ROOT) && $(PYTHON) scripts/logic_bench.py

logic-test:
	cd $(LOGIC_ROOT) && $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_sar_cal.py

# The deck loads the image from build/logic, so it is built first.
logic-cosim: $(LOGIC_BUILD)/sar_cal.vvp
	$(PYTHON) $(LOGIC_ROOT)/design/ngrun.py --corner $(LOGIC_CORNER) \
	    $(LOGIC_ROOT)/design/logic_cosim.sp $(LOGIC_RUN) > /dev/null
	@grep -E '^[a-z_]+ = ' $(LOGIC_RUN)/run.log
	@grep -q '^schedule_ok = 1$$' $(LOGIC_RUN)/run.log
	@grep -q '^code_ok = 1$$' $(LOGIC_RUN)/run.log

logic-check: logic logic-test logic-cosim

logic-clean:
	rm -rf $(LOGIC_BUILD)

.PHONY: flow reset-test

# Routed logic on sg13g2_stdcell, timed at the slow and fast corners (about a minute, 2 cores)
flow:
	cd $(LOGIC_ROOT) && $(PYTHON) flow/run_flow.py

reset-test:
	cd $(LOGIC_ROOT) && $(PYTHON) scripts/reset_test.py
