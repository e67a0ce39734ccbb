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
