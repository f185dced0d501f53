# DRAWN FIRST INTEGRATOR
# The LVS schematic is the level netlist with its leaves and without its estimated wire loads.
KLAYOUT ?= klayout
LAYOUT_DIR := build/layout
LAYOUT_GDS := $(LAYOUT_DIR)/ravix_int1.gds
LAYOUT_SPICE := $(LAYOUT_DIR)/ravix_int1.spice
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png
build: layout
layout: $(LAYOUT_GDS) $(LAYOUT_SPICE)

$(LAYOUT_GDS): layout/ravix_int1.py mk/layout.mk
	mkdir -p $(LAYOUT_DIR)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/ravix_int1.py

$(LAYOUT_SPICE): cells/ravix_ota1.spice cells/ravix_sc1.spice levels/ravix_int1.spice mk/layout.mk
	mkdir -p $(LAYOUT_DIR)
	{ cat cells/ravix_ota1.spice cells/ravix_sc1.spice; sed '/^XW/d; /^\* WIRE LOADS/d' levels/ravix_int1.spice; } > $@

layout-png: $(LAYOUT_GDS)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/png.py
