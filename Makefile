PYTHON3 ?= python3
VENV := .venv
HDL_VENV := .venv-hdl21
PYTHON := $(VENV)/bin/python
HDL_PYTHON := $(HDL_VENV)/bin/python

CELLS := $(basename $(notdir $(wildcard cells/*.toml)))
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SOURCES := $(wildcard puddle/*.py puddle/*/*.py)

.PHONY: all venv test klvs layout-check signoff plots tables sizing clean

all: $(GDS) $(NETLISTS)

venv: $(VENV)/done $(HDL_VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

$(HDL_VENV)/done: requirements-hdl21.txt
	$(PYTHON3) -m venv $(HDL_VENV)
	$(HDL_PYTHON) -m pip install --quiet --no-cache-dir -r requirements-hdl21.txt
	touch $@

build/gds/%.gds: cells/%.toml $(SOURCES) $(VENV)/done
	$(PYTHON) -m puddle.layout $< $@

build/netlist/%.spice: cells/%.toml $(SOURCES) $(HDL_VENV)/done
	$(HDL_PYTHON) -m puddle.netlist $< $@

test: all
	$(PYTHON) -m pytest -q tests

klvs: all
	$(PYTHON) -m puddle.klvs $(CELLS)

layout-check: $(GDS)
	$(PYTHON) -m puddle.layout_check $(CELLS)

signoff: all
	signoff run signoff/puddle.toml

# Plots read the runs of the last sign-off in build/signoff
plots: $(VENV)/done
	$(PYTHON) benches/plot_mirror.py
	$(PYTHON) benches/plot_string.py
	$(PYTHON) benches/plot_cap.py
	$(PYTHON) benches/plot_mos_cap.py
	$(PYTHON) benches/plot_mim.py
	$(PYTHON) benches/plot_cap_sigma.py
	$(PYTHON) benches/plot_gm_cell.py
	$(PYTHON) benches/plot_gmc_filter.py

# The gm/Id tables in sizing/gmid are committed, so they are rebuilt on request only
tables: $(VENV)/done
	$(PYTHON) -m puddle.sizing.gmid

# doc/sizing.md and sizing/sizes.toml are committed; the tests fail when they differ from a fresh run
sizing: $(VENV)/done
	$(PYTHON) -m puddle.sizing
	$(PYTHON) benches/plot_sizing.py

clean:
	rm -rf build
