PYTHON ?= python3
CORNER ?= tt_27
WORK ?= build/sim
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff tables spread clean

# whole circuit at one corner: trim search, then the loaded output
sim:
	$(PYTHON) benches/bench.py clock --corner $(CORNER) --work $(WORK)
	$(PYTHON) benches/bench.py loaded --corner $(CORNER) --work $(WORK)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

tables:
	$(PYTHON) tables/devices.py

spread:
	$(PYTHON) tables/spread.py

clean:
	rm -rf build spec
