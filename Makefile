PYTHON3 ?= python3
# auto writes the netlists with Hdl21 when its venv can be made, and with Jinja2 otherwise
NETLISTER ?= auto
VENV := .venv
HDL_VENV := .venv-hdl21
PYTHON := $(VENV)/bin/python
HDL_PYTHON := $(HDL_VENV)/bin/python

CELLS := $(basename $(notdir $(wildcard cells/*.toml)))
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SOURCES := $(wildcard puddle/*.py puddle/*/*.py)
CHOICE := build/netlister
HDL_LOG := build/hdl21-venv.log
NETLIST_hdl21 = $(HDL_PYTHON) -m puddle.netlist
NETLIST_jinja2 = $(PYTHON) -m puddle.netlist_jinja

.PHONY: all venv test test-quick cap-sigma-case klvs layout-check signoff plots tables sizing hdl21-cases clean FORCE

all: $(GDS) $(NETLISTS)

venv: $(VENV)/done $(CHOICE)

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

# NETLIST PATH
# The choice is written on every run but its file changes only with the path, so netlists are rebuilt
# only when the path changes. A failed Hdl21 venv leaves its log, and auto does not try the same
# PYTHON3 again until the log is removed or requirements-hdl21.txt changes.
$(CHOICE): $(VENV)/done FORCE
	@mkdir -p $(@D)
	@case "$(NETLISTER)" in \
	hdl21) \
	    $(MAKE) --no-print-directory $(HDL_VENV)/done || { echo "netlists: NETLISTER=hdl21, but the Hdl21 venv can't be made with $(PYTHON3)" >&2; exit 1; }; \
	    used=hdl21; echo "netlists: Hdl21 in $(HDL_VENV), forced by NETLISTER=hdl21" ;; \
	jinja2) \
	    used=jinja2; echo "netlists: Jinja2 in $(VENV), forced by NETLISTER=jinja2" ;; \
	auto) \
	    if [ -f $(HDL_VENV)/done ] && [ $(HDL_VENV)/done -nt requirements-hdl21.txt ]; then \
	        used=hdl21; echo "netlists: Hdl21 in $(HDL_VENV)"; \
	    elif [ $(HDL_LOG) -nt requirements-hdl21.txt ] && [ "$$(head -n 1 $(HDL_LOG))" = "$(PYTHON3)" ]; then \
	        used=jinja2; echo "netlists: Jinja2 in $(VENV), since the Hdl21 venv failed with $(PYTHON3) before (see $(HDL_LOG))"; \
	    else \
	        echo "netlists: making the Hdl21 venv with $(PYTHON3) ($$($(PYTHON3) --version 2>&1))"; \
	        echo "$(PYTHON3)" > $(HDL_LOG); \
	        if $(MAKE) --no-print-directory $(HDL_VENV)/done >> $(HDL_LOG) 2>&1; then \
	            rm -f $(HDL_LOG); used=hdl21; echo "netlists: Hdl21 in $(HDL_VENV)"; \
	        else \
	            tail -n 4 $(HDL_LOG) | sed 's/^/    /'; \
	            used=jinja2; echo "netlists: the Hdl21 venv can't be made with $(PYTHON3), so Jinja2 in $(VENV) writes them (see $(HDL_LOG))"; \
	        fi; \
	    fi ;; \
	*) \
	    echo "netlists: NETLISTER=$(NETLISTER) is none of auto, hdl21 and jinja2" >&2; exit 1 ;; \
	esac; \
	[ "$$(cat $@ 2>/dev/null)" = "$$used" ] || echo "$$used" > $@

build/netlist/%.spice: cells/%.toml $(SOURCES) $(VENV)/done $(CHOICE)
	$(or $(NETLIST_$(file <$(CHOICE))),$(error $(CHOICE) names neither hdl21 nor jinja2)) $< $@

# tests/cases/hdl21 holds Hdl21's netlist of every cell, committed so that the Jinja2 path is compared
# with it where Hdl21 can't be installed
hdl21-cases: $(HDL_VENV)/done
	@mkdir -p tests/cases/hdl21
	for cell in $(CELLS); do $(NETLIST_hdl21) cells/$$cell.toml tests/cases/hdl21/$$cell.spice || exit 1; done

test: all
	$(PYTHON) -m pytest -q tests

# Every test but those that run ngspice
test-quick: all
	$(PYTHON) -m pytest -q -m "not ngspice" tests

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

# doc/sizing.md, sizing/sizes.toml and sizing/predictions.csv are committed with the log of every pair sweep in
# tests/cases/sizing. The tests rerun the sizing on those logs and fail when a file differs or a log is missing.
sizing: $(VENV)/done
	rm -rf tests/cases/sizing
	$(PYTHON) -m puddle.sizing --record tests/cases/sizing
	$(PYTHON) benches/plot_sizing.py

# tests/cases/cap_sigma_equal_units_tt_27.txt is the cap_sigma bench's output at equal units, committed so that
# the test of its post step needs no ngspice
cap-sigma-case: all
	$(PYTHON) tests/write_cap_sigma_case.py

clean:
	rm -rf build

FORCE:
