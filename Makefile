CORNER ?= tt
T ?=
VDD ?=
SEED ?= 7
SIGNOFF ?= signoff
CONFIG := signoff/jewref.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER_NAME := $(if $(filter tt,$(CORNER)),typical,$(if $(filter ss,$(CORNER)),slow_cold,$(if $(filter ff,$(CORNER)),fast_hot,)))
AT := $(if $(T),--at temp=$(T)) $(if $(VDD),--at vdd=$(VDD))
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -n sg13g2
SHELL := /bin/bash

.PHONY: sim mc test pytest signoff clocks layout pex plot model tester logic flow

sim:
	@test -n "$(CORNER_NAME)" || { echo "CORNER must be tt, ss or ff, not '$(CORNER)'"; exit 2; }
	$(SIGNOFF) sim $(CONFIG) settle psrr loop --corner $(CORNER_NAME) --schematic $(AT) --out build/sim/$(CORNER)

mc:
	$(SIGNOFF) sim $(CONFIG) settle trim --corner typical --schematic --samples 10 --seed $(SEED) --out build/mc/$(SEED)

clocks:
	$(PYTHON) benches/settle_clocks.py settle > benches/settle_clocks.inc
	$(PYTHON) benches/settle_clocks.py psrr > benches/psrr_clocks.inc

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

layout:
	@mkdir -p build/layout
	$(KLAYOUT) -rd output=build/layout -r layout/jr_core.py

pex: layout
	$(SIGNOFF) run signoff/core.toml --only drc,lvs,pex

plot: layout
	$(KLAYOUT) -rd gds=build/layout/jr_core.gds -rd png=doc/jr_core_layout.png -r layout/plot.py

signoff: layout

test: pytest signoff

model tester logic flow:
	@echo "make $@: not built yet (see signoff/pending)"
	@exit 1
