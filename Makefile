SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIM := signoff sim signoff/opal.toml
BLOCK_BENCHES := osc pump pump_current near buffer standby wake divider bias band_step

.PHONY: loop benches model logic test signoff check pending crossings

loop:
	$(SIM) loop --corner $(CORNER)

benches:
	for bench in $(BLOCK_BENCHES); do $(SIM) $$bench --corner $(CORNER); done

model:
	$(SIM) model --corner $(CORNER)

logic:
	$(SIM) logic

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

check:
	mkdir -p build
	$(MAKE) test
	$(MAKE) signoff
	$(MAKE) pending
