# SAR LOGIC FOR D_COSIM
# vlnggen takes its output name from a .v argument and reads that file as
# Verilog 2005, so the source is linked in as ravix_sar.v and compiled with -sv.
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/ravix_sar.so
NGSPICE ?= ngspice

.PHONY: cosim cosim-clean
cosim: $(COSIM_LIB)

$(COSIM_LIB): rtl/ravix_sar.sv mk/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../rtl/ravix_sar.sv $(COSIM_DIR)/ravix_sar.v
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- -sv ravix_sar.v > vlnggen.log 2>&1
	test -f $@ || { tail -20 $(COSIM_DIR)/vlnggen.log; exit 1; }

cosim-clean:
	rm -rf $(COSIM_DIR)
