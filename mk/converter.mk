# CONVERTER AT MORE DC LEVELS
# Levels between the three that the rows use, at tt. Every level runs in its own folder and a failed
# run stays in the table. Run with make -j2 to take two levels at a time.
CONVERTER_LEVELS ?= -0.375 -0.25 -0.125 0.125 0.25 0.375
LEVELS_DIR := build/converter-levels
LEVEL_RUNS := $(addprefix $(LEVELS_DIR)/,$(addsuffix .done,$(CONVERTER_LEVELS)))

.PHONY: converter-levels converter-levels-clean
converter-levels: $(LEVEL_RUNS)
	python3 scripts/converter.py table $(foreach level,$(CONVERTER_LEVELS),$(level)=$(LEVELS_DIR)/$(level)) \
		| tee $(LEVELS_DIR)/table.rst

$(LEVELS_DIR)/%.done: build
	rm -rf $(LEVELS_DIR)/$*
	mkdir -p $(LEVELS_DIR)
	-$(SIGNOFF) sim $(CONFIG) converter --corner tt --at vin_fs=$* --out $(LEVELS_DIR)/$* > $(LEVELS_DIR)/$*.txt 2>&1
	touch $@

converter-levels-clean:
	rm -rf $(LEVELS_DIR)
