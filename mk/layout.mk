# DRAWN FIRST INTEGRATOR
# The LVS schematic is the level netlist with its leaves and without its estimated wire loads.
KLAYOUT ?= klayout
LAYOUT_DIR := build/layout
LAYOUT_GDS := $(LAYOUT_DIR)/ravix_int1.gds
LAYOUT_SPICE := $(LAYOUT_DIR)/ravix_int1.spice
REFRESH_SPICE := $(LAYOUT_DIR)/ravix_ota1_refresh.spice
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png
build: layout
layout: $(LAYOUT_GDS) $(LAYOUT_SPICE) $(REFRESH_SPICE)

$(LAYOUT_GDS): layout/ravix_int1.py mk/layout.mk
	mkdir -p $(LAYOUT_DIR)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/ravix_int1.py

$(LAYOUT_SPICE): cells/ravix_ota1.spice cells/ravix_sc1.spice levels/ravix_int1.spice mk/layout.mk
	mkdir -p $(LAYOUT_DIR)
	{ cat cells/ravix_ota1.spice cells/ravix_sc1.spice; sed '/^XW/d; /^\* WIRE LOADS/d' levels/ravix_int1.spice; } > $@

# REFRESH STAND-IN
# The AC benches replace the first OTA's CMFB refresh by a conductance of 2*fs*Cr. Cr is read here from
# XCRP in the cell, at the kit's MIM density, so the benches never carry their own copy of it.
$(REFRESH_SPICE): cells/ravix_ota1.spice mk/layout.mk
	mkdir -p $(LAYOUT_DIR)
	awk '$$1 == "XCRP" { for (i = 2; i <= NF; i++) if ($$i ~ /^[wl]=/) size[substr($$i, 1, 1)] = substr($$i, 3) } \
	  END { if (!size["w"] || !size["l"]) exit 1; printf ".param ota1_refresh_cap = {1.5e-3*%s*%s}\n", size["w"], size["l"] }' \
	  cells/ravix_ota1.spice > $@.tmp
	mv $@.tmp $@

layout-png: $(LAYOUT_GDS)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/png.py
