# Baycif
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIM_RUN := build/signoff/baycif.sim.tune/spec/tune/tt

include mk/gmid.mk

.PHONY: all sim layout layout-plot test pytest signoff crossings offset-corners records drift autotune-plot datasheet flow clean

all: gmid sim

# tuned response at tt
sim: layout
	$(SIGNOFF) sim signoff/baycif.toml tune --corner tt
	$(PYTHON) tools/plot_response.py $(SIM_RUN)/response.txt doc/response.png

# drawn integrator 1, built and never committed
layout: build/gds/integrator1.gds

build/gds/integrator1.gds: layout/integrator1.py layout/kit.py layout/mim.py
	$(PYTHON) layout/integrator1.py --gds $@

layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/integrator1.gds doc/layout.png

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: layout
	@set -e; for config in $(CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

test: gmid pytest signoff

# crossings of the ranges and the offset at the slow and fast corners, outside CI
crossings: layout
	$(PYTHON) tools/crossings.py --signoff $(SIGNOFF)

offset-corners: layout
	$(PYTHON) tools/offset_corners.py --signoff $(SIGNOFF)

# the model over vc, its noise and its offset spread, outside CI
records: layout
	$(PYTHON) tools/records.py --signoff $(SIGNOFF)

# cutoff over temperature in auto mode and at a fixed vc, outside CI
drift: layout
	$(PYTHON) tools/drift.py --signoff $(SIGNOFF)

# settling of vc in auto mode, from the last sign-off run
autotune-plot:
	$(PYTHON) tools/autotune_plot.py

# datasheet tables and curves, outside CI
datasheet: layout
	$(PYTHON) tools/datasheet.py --signoff $(SIGNOFF)

# clkgen routed and timed by the OpenROAD flow, outside CI
flow:
	bash flow/run.sh

clean:
	rm -rf build
