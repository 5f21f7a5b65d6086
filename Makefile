VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt_27
WORK ?= build/sim
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
EXTRACTED := build/extracted/badstep_core_fingers.spice build/extracted/badstep_ring_fingers.spice
RECORDS := build/records
RECORD_WORK ?= build/sim/records
RECORD_CORNERS := ss_0 tt_27 ff_70
TEMPERATURES := 0 27 50 70
TEMPERATURE_FILES := $(foreach corner,$(RECORD_CORNERS),$(TEMPERATURES:%=$(RECORDS)/temperature_$(corner)_%.csv))
DROPOUT_FILES := $(RECORD_CORNERS:%=$(RECORDS)/dropout_%.csv)
RECORD_FILES := $(RECORD_CORNERS:%=$(RECORDS)/trim_%.csv) $(RECORD_CORNERS:%=$(RECORDS)/steps_%.txt) \
	$(foreach corner,$(RECORD_CORNERS),$(foreach case,ramp resistor capacitor,$(RECORDS)/startup_$(corner)_$(case).csv)) \
	$(TEMPERATURE_FILES) $(DROPOUT_FILES)
RECORD_INPUTS := $(VENV)/ready $(EXTRACTED) benches/top.spice \
	benches/records.py benches/bench.py benches/kit.py benches/measure.py benches/trim.py benches/ngspice.py
RECORD := $(PYTHON) benches/records.py --work $(RECORD_WORK) --out $(RECORDS)

.PHONY: sim test pytest layout layout-core layout-ring layout-macro extract extract-core extract-ring extract-macro \
	layout-png signoff tables spread records temperature-records dropout-records mismatch-records model-records \
	ring-caps-records stage2-records curves \
	clean

# signoff runs the benches as python3, so the environment's bin goes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# whole circuit at one corner on the extracted ring and core: trim search, then the loaded output
sim: extract
	$(PYTHON) benches/bench.py clock --corner $(CORNER) --work $(WORK)
	$(PYTHON) benches/bench.py loaded --corner $(CORNER) --work $(WORK)

test: pytest extract signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# the drawn blocks and the macro; signoff reads build/gds/CELL.gds
layout: layout-core layout-ring layout-macro

layout-core: $(VENV)/ready
	$(PYTHON) layout/core.py --out build/gds/badstep_core.gds

layout-ring: $(VENV)/ready
	$(PYTHON) layout/ring.py --out build/gds/badstep_ring.gds

layout-macro: $(VENV)/ready
	$(PYTHON) layout/macro.py --out build/gds/badstep.gds

# Magic's netlist of each block and of the macro, then their fingers merged, which the benches simulate
extract: extract-core extract-ring extract-macro

extract-core: layout-core
	signoff extract layout/extract.toml badstep_core
	$(PYTHON) layout/fingers.py build/extracted/badstep_core.spice build/extracted/badstep_core_fingers.spice

extract-ring: layout-ring
	signoff extract layout/extract.toml badstep_ring
	$(PYTHON) layout/fingers.py build/extracted/badstep_ring.spice build/extracted/badstep_ring_fingers.spice

extract-macro: layout-macro
	signoff extract layout/extract.toml badstep
	$(PYTHON) layout/fingers.py build/extracted/badstep.spice build/extracted/badstep_fingers.spice

layout-png: layout
	$(PYTHON) layout/plot.py build/gds/badstep_core.gds doc/layout.png --zoom -100 -35 100 5 --zoom -25 388 25 410
	$(PYTHON) layout/plot.py build/gds/badstep.gds doc/macro.png --zoom -195 -300 -60 -200

# The blocks' and the macro's configurations run beside the whole circuit's, whose last runs leave
# cores idle; their logs follow its own. Each plants its faults in a copy of the project.
SIDE_CONFIGS := $(filter-out signoff/badstep.toml,$(CONFIGS))

signoff: $(VENV)/ready
	@mkdir -p build/signoff-logs
	@status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
		signoff run $$config > build/signoff-logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "signoff run signoff/badstep.toml"; \
	signoff run signoff/badstep.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do \
		echo "signoff run $$config"; \
		cat build/signoff-logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

tables: $(VENV)/ready
	$(PYTHON) tables/devices.py

spread: $(VENV)/ready
	$(PYTHON) tables/spread.py

# datasheet records, one ngspice process each, so make -j3 runs three at once; the longest go first
records: $(RECORD_FILES)

# one recipe makes both, so a parallel make runs it once
$(EXTRACTED) &:
	$(MAKE) extract-core extract-ring

$(RECORDS)/trim_%.csv: $(RECORD_INPUTS)
	$(RECORD) trim --corner $*

# largest step near 5 kHz between codes the search can choose, from the trim record
$(RECORDS)/steps_%.txt: $(RECORDS)/trim_%.csv
	$(RECORD) steps --corner $*

$(RECORDS)/startup_%_capacitor.csv: $(RECORD_INPUTS)
	$(RECORD) startup --corner $* --case capacitor

$(RECORDS)/startup_%_resistor.csv: $(RECORD_INPUTS)
	$(RECORD) startup --corner $* --case resistor

$(RECORDS)/startup_%_ramp.csv: $(RECORD_INPUTS)
	$(RECORD) startup --corner $* --case ramp

# each die is trimmed at 27 C and kept on its word at every temperature; one file per die and temperature
temperature-records: $(TEMPERATURE_FILES)

define TEMPERATURE_RULE
$(RECORDS)/temperature_$(1)_%.csv: $(RECORD_INPUTS)
	$(RECORD) temperature --corner $(1) --temp $$*
endef
$(foreach corner,$(RECORD_CORNERS),$(eval $(call TEMPERATURE_RULE,$(corner))))

# settled unloaded output at the corner's temperature, then the TEG falls to 0 V
dropout-records: $(DROPOUT_FILES)

$(RECORDS)/dropout_%.csv: $(RECORD_INPUTS)
	$(RECORD) dropout --corner $*

# settled clock of 30 mismatch samples at ss_0, misses kept, and the single codes that once settled slowly
MISMATCH_SEEDS := $(shell seq 1 30)
MISMATCH_FILES := $(MISMATCH_SEEDS:%=$(RECORDS)/mismatch_ss_0_%.csv)

mismatch-records: $(RECORDS)/mismatch_ss_0.csv $(RECORDS)/settle_ss_27.csv

$(RECORDS)/mismatch_ss_0.csv: $(MISMATCH_FILES)
	awk 'FNR > 1 || NR == 1' $(sort $^) > $@
	@echo "met: $$(grep -c ',met,' $@), missed: $$(grep -c ',miss' $@) of $(words $^) samples"

$(RECORDS)/mismatch_ss_0_%.csv: $(RECORD_INPUTS)
	$(RECORD) mismatch --corner ss_0 --seed $*

$(RECORDS)/settle_ss_27.csv: $(RECORD_INPUTS)
	$(RECORD) settle

# model records: parameters from the model bench's block runs at each input, the code trimmed at 0.40 V
MODEL_INPUTS := 0.30,0.35,0.45,0.50,0.55,0.60
MODEL_PARAMETERS := $(RECORD_CORNERS:%=$(RECORDS)/model_params_%_0.40.json)

model-records: $(MODEL_PARAMETERS)
	$(PYTHON) model/sweeps.py $(RECORDS)

$(RECORDS)/model_params_%_0.40.json: $(VENV)/ready $(EXTRACTED) benches/model_bench.py model/badstep.py
	$(PYTHON) benches/model_bench.py --corner $* --work $(RECORD_WORK) \
		--sweep $(MODEL_INPUTS) --records $(RECORDS) --no-transient

# the drawn ring's range with Magic's high- and low-capacitance extraction styles where each binds,
# and the nominal style beside them
RING_CAPS_CASES := ss_0_high ss_0_nominal ff_70_low ff_70_nominal
RING_CAPS_FILES := $(foreach case,$(RING_CAPS_CASES),$(foreach vdd,0.40 0.60,$(RECORDS)/ring_caps_$(case)_$(vdd).txt))

ring-caps-records: $(RING_CAPS_FILES)

# the stem is corner_temp_style_vdd, for example ss_0_high_0.40
$(RECORDS)/ring_caps_%.txt: $(VENV)/ready build/gds/badstep_ring.gds benches/ring_caps.py benches/bench.py
	$(PYTHON) benches/ring_caps.py --corner $(word 1,$(subst _, ,$*))_$(word 2,$(subst _, ,$*)) \
		--style $(word 3,$(subst _, ,$*)) --vdd $(word 4,$(subst _, ,$*)) --work $(RECORD_WORK) --out $(RECORDS)

build/gds/badstep_ring.gds:
	$(MAKE) layout-ring

# datasheet figures from whatever records exist
curves: $(VENV)/ready
	$(PYTHON) benches/curves.py $(RECORDS) doc

clean:
	rm -rf build spec

# second stage, EN2 high: VOUT2 at 0.30 V on the 27 C word at every corner, VOUT2 against load at 0.30 and
# 0.40 V at tt_27 and at 0.40 V at ss_0, each with the chained model's figure, and VOUT2 unloaded at
# 0.60 V, where it comes nearest the devices' rating. The 0.30 V run at tt_27 holds the start-up of VOUT2
# from the step. Misses are kept as rows.
STAGE2_LOADS := 0 5n 10n 20n 30n 40n
STAGE2_RECORDS := $(RECORD_CORNERS:%=$(RECORDS)/vout2_%_0.30_10n.csv) \
	$(foreach vdd,0.30 0.40,$(STAGE2_LOADS:%=$(RECORDS)/vout2_tt_27_$(vdd)_%.csv)) \
	$(STAGE2_LOADS:%=$(RECORDS)/vout2_ss_0_0.40_%.csv) \
	$(RECORD_CORNERS:%=$(RECORDS)/vout2_%_0.60_0.csv)

stage2-records: $(RECORDS)/vout2.csv

$(RECORDS)/vout2.csv: $(sort $(STAGE2_RECORDS))
	$(PYTHON) benches/vout2.py --join $@ $^

$(RECORDS)/vout2_%.csv: $(RECORD_INPUTS) benches/vout2.py benches/model_bench.py circuits/stage2.spice model/badstep.py
	$(PYTHON) benches/vout2.py --record $* --work $(RECORD_WORK) --out $(RECORDS)
