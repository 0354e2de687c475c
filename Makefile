CORNER ?= tt
CONFIG := signoff/ourazb.toml
BUILD  := build
VENV   := .venv
PYTHON := $(VENV)/bin/python
PYTHON_EXE ?= python3

corner_name = $(patsubst ss,ss_cold,$(patsubst ff,ff_hot,$(CORNER)))
conditions  = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP)) $(if $(VIN),--at vin=$(VIN))
export PATH := $(abspath $(VENV))/bin:$(PATH)

SEEDS  ?= 8

.PHONY: sim step trim-record test pytest sar-bench signoff venv mc crossings layout pex trim model datasheet clean

sim: venv layout
	signoff sim $(CONFIG) buffer_tran --corner $(corner_name) $(conditions) --out $(BUILD)/signoff/sim

# The step recovery is reported and has no row, so signoff run and CI leave it out.
step: venv layout
	signoff sim $(CONFIG) buffer_step --corner ss_cold --out $(BUILD)/signoff/step

# The trim search with every level also read from 10 MOhm, a record longer than CI's run (no row reads it).
trim-record: venv layout
	signoff sim $(CONFIG) trim_record --corner $(corner_name) --out $(BUILD)/signoff/trim_record

# Mismatch samples at tt: the settled error with the null correction at start and end, and the code-16
# current. Neither bench has a row with samples, so signoff run and CI leave this out.
mc: venv layout
	signoff sim $(CONFIG) buffer_tran untrimmed --corner tt --samples $(SEEDS) --at vin=0.85 -j $(or $(CORES),8) --out $(BUILD)/signoff/mc
	$(PYTHON) -m ourazb.mc $(BUILD)/signoff/mc | tee $(BUILD)/signoff/mc/table.md

# Every development bench of benches/blocks at the crossings of the ranges (ourazb/crossings.py).
crossings: venv
	CORES=$(or $(CORES),8) $(PYTHON) -m ourazb.crossings $(BUILD)/crossings $(DECKS)

test: venv pytest sar-bench layout signoff

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

pytest: venv
	$(PYTHON) -m pytest -q tests

# LOGIC BENCH
$(BUILD)/sar/trim_sar_tb.vvp: rtl/trim_sar.sv tb/trim_sar_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

sar-bench: $(BUILD)/sar/trim_sar_tb.vvp
	vvp -n $< | tee $(BUILD)/sar/trim_sar_tb.log | grep -E '^(failures|unknown_after_reset|FAIL|UNKNOWN)'

# The other configurations run beside the buffer's; their logs follow its own. The pending list is printed
# whatever the verdicts.
signoff: venv layout
	@mkdir -p $(BUILD)/logs
	@status=0; jobs=""; \
	for config in $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml)); do \
	    log=$(BUILD)/logs/$$(basename $$config .toml).log; \
	    signoff run $$config > $$log 2>&1 & jobs="$$jobs $$!:$$log"; \
	done; \
	signoff run $(CONFIG) || status=1; \
	for job in $$jobs; do wait $${job%%:*} || status=1; cat $${job#*:}; done; \
	echo "CPU SECONDS (build/signoff/ourazb)"; $(PYTHON) -m ourazb.cpu $(BUILD)/signoff/ourazb || echo "no CPU table"; \
	echo "OPEN ITEMS (signoff/pending)"; cat signoff/pending; exit $$status

# LAYOUT
# The core is drawn with the PDK's PCells, which need KLayout's own Python.
$(BUILD)/layout/switch_core.gds: layout/switch_core.py
	$(PYTHON_EXE) layout/switch_core.py

layout: $(BUILD)/layout/switch_core.gds

pex: layout
	signoff extract signoff/switch_core.toml switch_core
	signoff sim signoff/switch_core.toml switch_core_tran --corner $(corner_name) --out $(BUILD)/signoff/pex

# LATER WORK
trim model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf $(BUILD)
