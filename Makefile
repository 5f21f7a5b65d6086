VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt_27
WORK ?= build/sim
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff tables spread clean

# signoff runs the benches as python3, so the environment's bin goes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# whole circuit at one corner: trim search, then the loaded output
sim: $(VENV)/ready
	$(PYTHON) benches/bench.py clock --corner $(CORNER) --work $(WORK)
	$(PYTHON) benches/bench.py loaded --corner $(CORNER) --work $(WORK)

test: pytest signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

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
