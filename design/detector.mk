# detector and comparator design benches: offsets over mismatch seeds, input capacitance

OFFSET_SEEDS ?= 30

.PHONY: offsets detector-cin

offsets:
	$(PYTHON) design/det_offsets.py --corner tt --seeds $(OFFSET_SEEDS) --jobs $(JOBS) --runs $(RUNS)/offsets
	$(PYTHON) design/det_offsets.py --corner slow_cold --seeds $(OFFSET_SEEDS) --jobs $(JOBS) --runs $(RUNS)/offsets

detector-cin:
	$(PYTHON) design/det_cin.py --jobs $(JOBS) --runs $(RUNS)/detector_cin
