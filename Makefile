VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt_27
WORK ?= build/sim
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest layout extract layout-png signoff tables spread clean

# signoff runs the benches as python3, so the environment's bin goes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# whole circuit at one corner on the extracted core: trim search, then the loaded output
sim: extract
	$(PYTHON) benches/bench.py clock --corner $(CORNER) --work $(WORK) --core build/extracted/badstep_core_fingers.spice
	$(PYTHON) benches/bench.py loaded --corner $(CORNER) --work $(WORK) --core build/extracted/badstep_core_fingers.spice

test: pytest extract signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# the drawn core; signoff reads build/gds/badstep_core.gds
layout: $(VENV)/ready
	$(PYTHON) layout/core.py --out build/gds/badstep_core.gds

# Magic's netlist of the core, then its fingers merged, which the benches simulate
extract: layout
	signoff extract signoff/badstep_core.toml badstep_core
	$(PYTHON) layout/fingers.py build/extracted/badstep_core.spice build/extracted/badstep_core_fingers.spice

layout-png: layout
	$(PYTHON) layout/plot.py build/gds/badstep_core.gds doc/layout.png --zoom -100 -35 100 5 --zoom -25 288 25 310

signoff: $(VENV)/ready
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

tables: $(VENV)/ready
	$(PYTHON) tables/devices.py

spread: $(VENV)/ready
	$(PYTHON) tables/spread.py

clean:
	rm -rf build spec
