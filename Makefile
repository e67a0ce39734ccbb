# berquadcal build, tests, sign-off and design benches

# The project's Python runs in a virtual environment under build/, since a distribution's own
# python3 refuses pip. Its bin comes first on PATH, so the sign-off's post scripts and command
# benches ("python3 scripts/...") run in it too.
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3
SYSTEM_PYTHON ?= python3
CONFIG := signoff/berquadcal.toml
CORNER ?= tt
JOBS ?= 2
RUNS := build/design

include rtl/logic.mk
include layout/layout.mk
include design/detector.mk
include design/sweep.mk

.PHONY: all deps build model model-card datasheet-table test typical signoff trim-codes coupling-ac tank-ac comparator-bench \
        detector-bench seeds wrong-rotation clean

all: build

# Python packages that the measurement imports
deps: $(VENV)/installed

$(VENV)/installed:
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest
	touch $@

build: deps logic model

# the Verilog-A model of the amplitude and phase equations
model: build/model/qvco.osdi

build/model/qvco.osdi: model/qvco.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# The logic bench's card comes from the model bench at tt with no asymmetry. It is committed, so
# this is run only when a block or the model changes.
model-card: build
	signoff sim $(CONFIG) model --corner tt --at asym=0 --out build/model/card > /dev/null
	$(PYTHON) scripts/model_card.py build/model/card/spec/model/tt_asym_0.0/qvco_corner.inc \
	    benches/qvco_tt.inc

# The datasheet's table of rows, from the values of a whole sign-off run. RUN names that run
# (its commit), since the table says which run made it.
datasheet-table:
	@test -n "$(RUN)" || { echo "give RUN=<commit of the sign-off run>" >&2; exit 1; }
	$(PYTHON) scripts/datasheet_table.py build/signoff/berquadcal/spec/values.csv \
	    doc/datasheet_rows.rst --run "$(RUN), signoff run signoff/berquadcal.toml"

test: deps build
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# main job: the calibration at the typical corner with +2% on tank I
typical: deps build
	signoff sim $(CONFIG) cal --corner tt --at asym=0.02 --samples 0

signoff: build
	signoff run $(CONFIG)

# design benches, outside the sign-off
trim-codes:
	$(PYTHON) design/ngrun.py --corner $(CORNER) --cells trim_bank design/trim_codes.sp $(RUNS)/trim_codes_$(CORNER)

coupling-ac:
	$(PYTHON) design/ngrun.py --corner $(CORNER) --cells bias,coupling_gm design/coupling_ac.sp $(RUNS)/coupling_ac_$(CORNER)

tank-ac:
	$(PYTHON) design/ngrun.py --corner $(CORNER) design/tank_ac.sp $(RUNS)/tank_ac_$(CORNER)

comparator-bench:
	$(PYTHON) design/ngrun.py --corner $(CORNER) --cells comparator design/comparator.sp $(RUNS)/comparator_$(CORNER)

detector-bench:
	$(PYTHON) design/ngrun.py --corner $(CORNER) --cells quad_detector design/detector.sp $(RUNS)/detector_$(CORNER)

seeds: extract
	$(PYTHON) design/seeds.py --corner $(CORNER) --count 10 --jobs $(JOBS)

wrong-rotation: extract
	$(PYTHON) design/ngrun.py --extracted --corner $(CORNER) --param force=1 benches/core.sp $(RUNS)/wrong_rotation_$(CORNER) > /dev/null
	$(PYTHON) scripts/core_post.py --dir $(RUNS)/wrong_rotation_$(CORNER)

clean:
	rm -rf build
