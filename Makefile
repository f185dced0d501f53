# Ravix build, benches and tests
CORNER ?= tt
SIGNOFF ?= signoff
CONFIG := signoff/ravix.toml
BENCHES := switches ota1_ac ota2_ac int1_step bias_startup residue powerup clkgen quantizer sarcomp sar_ramp \
           sar_logic sar_flow

.PHONY: all build setup test converter signoff results plots $(BENCHES) clean

all: build

include $(sort $(wildcard mk/*.mk))

build: cosim

# PYTHON ENVIRONMENT
# The tests and plots need pytest and matplotlib, which a fresh machine lacks, so they run in a virtual
# environment of their own. It sees the system's packages, so NumPy is not fetched twice. make clean keeps it.
VENV ?= .venv
PYTHON := $(VENV)/bin/python
setup: $(VENV)/ready
$(VENV)/ready: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: build setup
	$(PYTHON) -m pytest -q tests

# One bench at one corner while designing, e.g. make ota1_ac CORNER=ss_1p08v_m40c
$(BENCHES): build
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

converter: build
	$(SIGNOFF) sim $(CONFIG) converter --corner tt --at vin_fs=0.5

signoff: build
	$(SIGNOFF) run $(CONFIG)

cdac:
	python3 scripts/make_cdac.py

clean:
	rm -rf build

# Results tables of the README and the datasheet from the last signoff run of every configuration
RUN ?= the last signoff run in build/signoff
results:
	python3 scripts/results.py --run "$(RUN)"

# The datasheet's model curves (SNDR against level at three corners, spectrum at tt)
plots: build setup
	$(PYTHON) scripts/plots.py build/plots
