# CROSSINGS
# Each block's shortest bench once at every corner of signoff/crossings.toml, two at a time unless CROSSINGS_JOBS says otherwise, outside CI.
# The table of figures, failures too, goes into doc/crossings.rst.
.PHONY: crossings

CROSSINGS_JOBS ?= 2
crossings: build
	python3 scripts/crossings.py --config signoff/crossings.toml --out build/crossings --doc doc/crossings.rst --jobs $(CROSSINGS_JOBS)
