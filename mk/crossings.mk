# CROSSINGS
# Each block's shortest bench once at every corner of signoff/crossings.toml, two at a time, outside CI.
# The table of figures, failures too, goes into doc/crossings.rst.
.PHONY: crossings

crossings: build
	python3 scripts/crossings.py --config signoff/crossings.toml --out build/crossings --doc doc/crossings.rst --jobs 2
