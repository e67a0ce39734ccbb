# asymmetry sweep of the model bench and the datasheet's plots

PLOT_SPEC ?= build/signoff/berquadcal/spec
# folders holding the phase_noise runs, by default those of the last sign-off
NOISE_RUNS ?= $(PLOT_SPEC)
SWEEP_JOBS ?= 3

.PHONY: plot-deps asymmetry-sweep plots

plot-deps: deps
	@$(PYTHON) -c "import numpy, matplotlib" 2> /dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy matplotlib

# 26 model bench runs, about 150 CPU-s each, SWEEP_JOBS at once
asymmetry-sweep: plot-deps model
	$(PYTHON) design/asymmetry_sweep.py --jobs $(SWEEP_JOBS) --out build/sweep

plots: plot-deps
	$(PYTHON) scripts/plots.py --spec $(PLOT_SPEC) $(addprefix --phase-noise ,$(NOISE_RUNS))

# Whole-circuit calibration sweeps, about 200 CPU-s a run, JOBS at once. ASYM_CAL_ARGS and
# CAL_MC_ARGS take the scripts' options, such as --corners tt --asym 0.02,-0.02 or --count 2.
# Each target redraws and re-extracts qcore first, deleting the extraction while it does, so run
# them one at a time and not beside anything else that simulates the extraction.
ASYM_CAL_ARGS ?=
CAL_MC_ARGS ?=

.PHONY: asymmetry-cal cal-mc

# 21 asymmetries at tt and slow_cold, no mismatch
asymmetry-cal: deps plot-deps build
	$(PYTHON) design/asymmetry_cal.py --jobs $(JOBS) $(ASYM_CAL_ARGS)

# +2% on tank I, 20 seeds at tt and slow_cold, and one run of each without mismatch
cal-mc: deps build
	$(PYTHON) design/cal_mc.py --jobs $(JOBS) $(CAL_MC_ARGS)
