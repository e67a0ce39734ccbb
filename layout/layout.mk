# qcore layout: the GDS from its klayout.db script, and a picture of it

KLAYOUT ?= klayout
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech

.PHONY: layout layout-png extract

build: layout extract

# always redrawn, so an edited script or a changed cell size never leaves a stale GDS
# Python rather than klayout -r, because klayout ends a script that stops with an error
# with exit status 0. The old GDS goes first, so a failed draw leaves none behind.
layout:
	rm -f build/layout/qcore.gds
	$(LAYOUT_PYTHON) layout/qcore.py

layout-png: layout
	$(KLAYOUT) -zz -r layout/picture.py

# The benches simulate qcore's extraction with the drawn array's parallel sub-units merged
# back into devices with m, as the schematic has them, and with the npn13G2 devices' fixed
# temperature rise of the schematic (the layout carries no instance parameters).
extract: layout | deps
	rm -f build/extracted/qcore.spice build/extracted/qcore_merged.spice
	signoff extract signoff/qcore.toml qcore
	$(PYTHON) scripts/merge_parallel.py --dtemp xcore=3 --dtemp xcpl=2 \
	    build/extracted/qcore.spice build/extracted/qcore_merged.spice
