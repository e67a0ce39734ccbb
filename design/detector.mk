# detector and comparator design benches: offsets over mismatch seeds, input capacitance, tank load

OFFSET_SEEDS ?= 30
GROUP_SEEDS ?= 10

.PHONY: offsets offset-groups detector-cin detector-load

offsets:
	$(PYTHON) design/det_offsets.py --corner tt --seeds $(OFFSET_SEEDS) --jobs $(JOBS) --runs $(RUNS)/offsets
	$(PYTHON) design/det_offsets.py --corner slow_cold --seeds $(OFFSET_SEEDS) --jobs $(JOBS) --runs $(RUNS)/offsets

# mismatch in one device group of the detector or comparator at a time, at tt
offset-groups:
	groups=$$($(PYTHON) design/det_offsets.py --list-groups) || exit 1; \
	for group in $$groups; do \
	    $(PYTHON) design/det_offsets.py --corner tt --seeds $(GROUP_SEEDS) --jobs $(JOBS) --group $$group \
	        --runs $(RUNS)/offset_groups || exit 1; \
	done

detector-cin:
	$(PYTHON) design/det_cin.py --jobs $(JOBS) --runs $(RUNS)/detector_cin

# weaker tank swing with the detector on and after power-down, schematic core
detector-load:
	$(PYTHON) design/ngrun.py --corner $(CORNER) design/detector_load.sp $(RUNS)/detector_load_$(CORNER)
