CORNER ?= tt
T ?=
VDD ?=
SEED ?= 7
SIGNOFF ?= signoff
CONFIG := signoff/jewref.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER_NAME := $(if $(filter tt,$(CORNER)),typical,$(if $(filter ss,$(CORNER)),slow_cold,$(if $(filter ff,$(CORNER)),fast_hot,)))
AT := $(if $(T),--at temp=$(T)) $(if $(VDD),--at vdd=$(VDD))
PSRR_SINE_CORNER := $(or $(CORNER_NAME),$(CORNER))
PYTHON ?= python3
SHELL := /bin/bash

.PHONY: sim mc psrr_sine test pytest signoff clocks layout pex model tester logic flow

sim:
	@test -n "$(CORNER_NAME)" || { echo "CORNER must be tt, ss or ff, not '$(CORNER)'"; exit 2; }
	$(SIGNOFF) sim $(CONFIG) settle psrr loop --corner $(CORNER_NAME) --schematic $(AT) --out build/sim/$(CORNER)

mc:
	$(SIGNOFF) sim $(CONFIG) settle trim --corner typical --schematic --samples 10 --seed $(SEED) --out build/mc/$(SEED)

psrr_sine:
	@case "$(PSRR_SINE_CORNER)" in typical|slow_cold|slow_hot|fast_hot) ;; *) echo "CORNER must be typical, slow_cold, slow_hot or fast_hot, not '$(CORNER)'"; exit 2;; esac
	$(SIGNOFF) sim $(CONFIG) psrr_sine --corner $(PSRR_SINE_CORNER) --schematic --samples 0 --out build/psrr_sine/$(PSRR_SINE_CORNER)

clocks:
	$(PYTHON) benches/settle_clocks.py settle > benches/settle_clocks.inc
	$(PYTHON) benches/settle_clocks.py psrr > benches/psrr_clocks.inc
	$(PYTHON) benches/settle_clocks.py sine > benches/psrr_sine_clocks.inc

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@rm -f build/verdicts
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  $(SIGNOFF) run $$config | tee build/last_run.log; status=$${PIPESTATUS[0]}; \
	  echo "$$config: wall time $$(( $$(date +%s) - start )) s"; \
	  echo "$$config: $$(tail -n 1 build/last_run.log)" >> build/verdicts; \
	  [ $$status -eq 0 ] || exit $$status; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending
	@cat build/verdicts

test: pytest signoff

layout pex model tester logic flow:
	@echo "make $@: not built yet (see signoff/pending)"
	@exit 1
