# Op-amp core layout from the kit's PCells, and its picture in doc/

KLAYOUT ?= klayout
KLAYOUT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png

# signoff/opamp.toml reads the GDS, so every build makes it
all: layout

layout: build/layout/opamp.gds

build/layout/opamp.gds: layout/opamp.py spice/opamp.sp spice/cmfb.sp
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/opamp.py

layout-png: doc/opamp_layout.png

doc/opamp_layout.png: build/layout/opamp.gds doc/opamp_layout.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r doc/opamp_layout.py
