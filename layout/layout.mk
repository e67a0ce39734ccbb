# qcore layout: the GDS from its klayout.db script, and a picture of it

KLAYOUT ?= klayout
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech

.PHONY: layout layout-png

build: layout

# always redrawn, so an edited script or a changed cell size never leaves a stale GDS
layout:
	$(KLAYOUT) -zz -r layout/qcore.py

layout-png: layout
	$(KLAYOUT) -zz -r layout/picture.py
