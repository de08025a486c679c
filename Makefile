CORNER ?= all
T ?=
VDD ?=
SEED ?= 7
SIGNOFF ?= signoff
CONFIG := signoff/jewref.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := typical slow_cold slow_hot fast_hot
comma := ,
space := $(subst ,, )
CORNER_NAME := $(or $(filter $(CORNERS),$(CORNER)),$(if $(filter all,$(CORNER)),$(subst $(space),$(comma),$(CORNERS))),$(if $(filter tt,$(CORNER)),typical),$(if $(filter ss,$(CORNER)),slow_cold),$(if $(filter ff,$(CORNER)),fast_hot))
AT := $(if $(T),--at temp=$(T)) $(if $(VDD),--at vdd=$(VDD))
PSRR_SINE_CORNER := $(or $(CORNER_NAME),$(CORNER))
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
# each run on a temporary folder of its own: the kit's PCell library writes its preprocessed
# modules under a fixed name in TMPDIR, and two builds at once (signoff's faults) collided
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$$(mktemp -d) klayout -zz -n sg13g2
SHELL := /bin/bash

.PHONY: review sim mc mc_long crossings psrr_sine test pytest signoff clocks layout drawing straps pex plot model tester logic flow jr_top datasheet

sim:
	@test -n "$(CORNER_NAME)" || { echo "CORNER must be all, tt, ss, ff or one of $(CORNERS), not '$(CORNER)'"; exit 2; }
	$(SIGNOFF) sim $(CONFIG) settle psrr loop --corner $(CORNER_NAME) --schematic --samples 0 $(AT) --out build/sim/$(CORNER)

mc:
	$(SIGNOFF) sim $(CONFIG) settle trim dac loop --corner typical --schematic --seed $(SEED) --out build/mc/$(SEED)

mc_long:
	$(SIGNOFF) sim $(CONFIG) settle --corner slow_hot --schematic --samples 30 --seed $(SEED) --out build/mc_long/settle
	$(SIGNOFF) sim $(CONFIG) trim dac --corner typical --schematic --samples 50 --seed $(SEED) --out build/mc_long/trim_dac

crossings: layout
	@mkdir -p build
	$(PYTHON) benches/crossings.py --out build/crossings > build/crossings.rst
	mv build/crossings.rst doc/crossings.rst

# the design review's N1 (slow_cold) and N2 (typical) cases
review:
	$(SIGNOFF) sim $(CONFIG) review_n1 --corner slow_cold --schematic --samples 0 --out build/review/n1
	$(SIGNOFF) sim $(CONFIG) review_n2 --corner typical --schematic --samples 0 --out build/review/n2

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

layout: drawing
	@cmp -s build/layout/jr_core_r.inc circuits/jr_core_r.inc || { diff circuits/jr_core_r.inc build/layout/jr_core_r.inc; echo "circuits/jr_core_r.inc differs from the drawn straps: run make straps"; exit 1; }

# the drawing alone, and the committed copy of its strap resistances
drawing:
	@mkdir -p build/layout
	$(KLAYOUT) -rd output=build/layout -r layout/jr_core.py

straps: drawing
	cp build/layout/jr_core_r.inc circuits/jr_core_r.inc

pex: layout
	$(SIGNOFF) run signoff/core.toml --only drc,lvs,pex

plot: layout
	$(KLAYOUT) -rd gds=build/layout/jr_core.gds -rd png=doc/jr_core_layout.png -r layout/plot.py

signoff: layout

test: pytest signoff

model: layout
	@test -n "$(CORNER_NAME)" || { echo "CORNER must be all, tt, ss, ff or one of $(CORNERS), not '$(CORNER)'"; exit 2; }
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER_NAME) --samples 0 --out build/model/$(CORNER)

logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner typical --out build/logic

flow:
	$(SIGNOFF) sim $(CONFIG) flow --out build/flow_sim

# the controller's SPICE from the stock flow's synthesis, against the committed copy
jr_top:
	$(PYTHON) flow/jr_ctrl_spice.py build/jr_top
	@cmp -s build/jr_top/jr_ctrl.sp circuits/jr_ctrl.sp || { diff circuits/jr_ctrl.sp build/jr_top/jr_ctrl.sp; echo "circuits/jr_ctrl.sp differs from the synthesised controller: copy build/jr_top/jr_ctrl.sp to it"; exit 1; }

tester:
	@test "$(MODE)" = trim || { echo "make tester: MODE must be trim (the only production sequence), not '$(MODE)'"; exit 2; }
	$(MAKE) --no-print-directory layout
	$(SIGNOFF) sim $(CONFIG) tester --corner typical --samples 0 --out build/tester

# the plots of doc/datasheet.rst from the last make signoff; klayout -zz has no fonts, so
# the plots are drawn under -z on Qt's offscreen platform
datasheet:
	@test -d build/signoff/jewref/spec || { echo "make datasheet: no results in build/signoff/jewref/spec (make signoff writes them)"; exit 1; }
	QT_QPA_PLATFORM=offscreen klayout -z -nc -rx -rd results=build/signoff/jewref -rd out=doc -r doc/plots.py
