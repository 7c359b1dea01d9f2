SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIM := signoff sim signoff/opal.toml
BLOCK_BENCHES := osc pump pump_current near buffer standby wake divider bias band_step

.PHONY: loop benches model logic flow test signoff check pending crossings buffer-draw buffer-gds buffer-plot datasheet

# the buffer's layout: drawn by the kit's KLayout Python (PYTHON_EXE), extracted by signoff
KLAYOUT_PY ?= $(PYTHON_EXE)
.DEFAULT_GOAL := loop

buffer-draw:
	@test -n "$(KLAYOUT_PY)" || { echo "PYTHON_EXE, a Python with the klayout module, is not set"; exit 1; }
	$(KLAYOUT_PY) layout/buffer.py build/gds/buffer.gds

buffer-gds: buffer-draw
	signoff extract layout/extract.toml buffer
	python3 layout/merge.py build/extracted/buffer.spice build/extracted/buffer.merged.spice

buffer-plot: buffer-draw
	$(KLAYOUT_PY) layout/plot.py build/gds/buffer.gds doc/buffer_layout.png

loop:
	$(SIM) loop --corner $(CORNER)

benches:
	for bench in $(BLOCK_BENCHES); do $(SIM) $$bench --corner $(CORNER); done

model:
	$(SIM) model --corner $(CORNER)

logic:
	$(SIM) logic

# the control logic through the kit's stock OpenROAD flow, into build/flow
flow:
	bash flow/flow.sh

crossings:
	python3 -m opal.crossings

test:
	python3 -m pytest -q tests

signoff:
	for config in $(CONFIGS); do \
		log=build/signoff-$$(basename $$config .toml).log; \
		signoff run $$config | tee $$log || { echo "failed or errored items, as printed above:"; grep -E '^ +(fail|error) ' $$log; exit 1; }; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# from the last run when there is one, else from a fresh check, which writes it as its last step
datasheet:
	@if [ -f build/signoff/opal/report.json ]; then python3 -m opal.datasheet build/signoff; else $(MAKE) check; fi

# the flow runs beside pytest and the buffer's extraction, since it takes the longest
check:
	mkdir -p build
	$(MAKE) flow > build/flow-make.log 2>&1 & flow=$$!; \
	$(MAKE) test && $(MAKE) buffer-gds; status=$$?; \
	wait $$flow || { cat build/flow-make.log; exit 1; }; \
	cat build/flow-make.log; exit $$status
	$(MAKE) signoff
	$(MAKE) pending
	python3 -m opal.datasheet build/signoff
