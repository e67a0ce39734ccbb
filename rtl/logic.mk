# Calibration logic: co-simulation image, testbench and demonstration deck

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LOGIC_BUILD := $(LOGIC_ROOT)/build/logic
LOGIC_SOURCES := $(LOGIC_ROOT)/rtl/sar_cal_cosim.sv $(LOGIC_ROOT)/rtl/sar_cal.sv
LOGIC_CORNER ?= tt
LOGIC_RUN := $(LOGIC_BUILD)/cosim_$(LOGIC_CORNER)
IVERILOG ?= iverilog
PYTHON ?= python3

.PHONY: logic logic-test logic-cosim logic-check logic-clean

logic: $(LOGIC_BUILD)/sar_cal.vvp

$(LOGIC_BUILD)/sar_cal.vvp: $(LOGIC_SOURCES)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s sar_cal_cosim -o $@ $(LOGIC_SOURCES)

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
