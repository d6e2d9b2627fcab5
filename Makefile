# Samdriv build and test

SHELL := /bin/bash
BUILD := build
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COIL := spiral -turns 2 -outer 2000 -width 100 -space 50 -thick 20 -freq 50e6
export TMPDIR := /tmp

LINEARITY_DUTIES := 0.1,0.11,0.12,0.13,0.15,0.2,0.3,0.5,0.7,0.8,0.9
LINEARITY_CORNERS := typical slow_cold slow_hot fast_cold fast_hot
comma := ,

.PHONY: all views netlist coil synth layout plot plots typical test unit signoff pending steady linearity model-check ron efficiency waves crossings clean

all: views typical

views: netlist coil synth layout

netlist: $(NETLISTS)

coil: $(BUILD)/coil/coil.spice

synth: $(BUILD)/synth/sequencer.spice

layout: $(BUILD)/layout/level_shifter.gds $(BUILD)/layout/dead_time.gds

# Netlist one leaf. HOME needs an .xschem folder, or parallel runs can fail.
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $$HOME/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(@D) -N $(@F) $< >$@.log 2>&1 || { cat $@.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat $@.log; exit 1; }

# Coil model that every duty bench includes
$(BUILD)/coil/coil.spice: coil/spiral.tcl Makefile
	@mkdir -p $(@D)
	@echo "coil model"
	tclsh coil/spiral.tcl $(COIL) >$@.model
	awk '{ print } /^Lseries/ { l = $$4 } /^Rseries/ { rs = $$4 } END { if (l == "" || rs == "") exit 1; print ".param coil_l=" l; print ".param coil_rs=" rs }' $@.model >$@.tmp
	mv $@.tmp $@
	@head -1 $@

# Sequencer gates as SPICE
$(BUILD)/synth/sequencer.spice: rtl/sequencer.sv synth/synth.tcl
	@mkdir -p $(@D)
	@echo "synthesise sequencer"
	yosys -q -c synth/synth.tcl

# Drawn core, both cells written by one Magic run of the layout script.
# dead_time takes its devices from the schematic's netlist.
$(BUILD)/layout/level_shifter.gds $(BUILD)/layout/dead_time.gds &: layout/core.tcl $(BUILD)/xschem/dead_time.spice
	@mkdir -p $(@D)
	@echo "layout level_shifter dead_time"
	@magic -dnull -noconsole -rcfile $${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl $(@D) \
	  >$(@D)/core.log 2>&1 </dev/null || { cat $(@D)/core.log; exit 1; }
	@for cell in level_shifter dead_time; do \
	  test -s $(@D)/$$cell.gds || { echo "magic wrote no $(@D)/$$cell.gds"; cat $(@D)/core.log; exit 1; }; \
	done

# Picture of the drawn core for the documents, not part of the tests
PYTHON_EXE ?= python3
plot: doc/core.png

doc/core.png: layout/plot.py $(BUILD)/layout/level_shifter.gds $(BUILD)/layout/dead_time.gds
	$(PYTHON_EXE) layout/plot.py $@ $(BUILD)/layout/level_shifter.gds $(BUILD)/layout/dead_time.gds

# Simulate the macro at the typical corner
typical: views
	@for bench in duty wake powerdown pulse model; do \
	  echo "simulate $$bench at typical"; \
	  signoff sim signoff/samdriv.toml $$bench --corner typical --samples 0 --out $(BUILD)/typical/$$bench || exit 1; \
	done

# Compare the duty bench's clocks 11 and 12 with a forty-clock run
steady: views
	signoff sim signoff/samdriv.toml steady --corner typical,slow_hot --samples 0 --at duty=0.1,0.2,0.5,0.9 -j 2 --out $(BUILD)/steady

# Average sw against duty at every corner, all five at once, two runs each
linearity: views
	@mkdir -p $(BUILD)/linearity
	@printf '%s\n' $(LINEARITY_CORNERS) | xargs -P 5 -I CORNER sh -c '\
	  echo "linearity at CORNER"; \
	  signoff sim signoff/samdriv.toml linearity --corner CORNER --samples 0 --at duty=$(LINEARITY_DUTIES) \
	    -j 2 --out $(BUILD)/linearity/CORNER >$(BUILD)/linearity/CORNER.log 2>&1 \
	  || { echo "linearity at CORNER failed, see $(BUILD)/linearity/CORNER.log"; exit 255; }'
	tclsh benches/linearity.tcl $(LINEARITY_DUTIES) linearity $(LINEARITY_CORNERS:%=$(BUILD)/linearity/%.log)

# Set the model's transfer at every corner beside the transistors' record
# signoff sim exits non-zero where the nonlinearity row is missed, so its
# status is not used; the check refuses a corner whose run failed.
model-check: views
	@rm -rf $(BUILD)/model_check
	@echo "model at $(LINEARITY_CORNERS)"
	@signoff sim signoff/samdriv.toml model --corner $(subst $(eval) ,$(comma),$(LINEARITY_CORNERS)) --samples 0 -j 5 \
	  --out $(BUILD)/model_check >$(BUILD)/model_check.log 2>&1; cat $(BUILD)/model_check.log
	tclsh benches/model_check.tcl doc/linearity.md $(LINEARITY_CORNERS:%=$(BUILD)/model_check/spec/model/%)

# Datasheet runs: each switch's on-resistance at every corner, the power
# stage's efficiency at 100 mA, and the waveforms behind the plots
# The on-resistance rows hold at typical alone, and signoff sim reports the
# other corners as misses, so the run is checked by its five pairs of figures.
ron: views
	@signoff sim signoff/samdriv.toml ron --corner $(subst $(eval) ,$(comma),$(LINEARITY_CORNERS)) --samples 0 -j 2 \
	  --out $(BUILD)/ron >$(BUILD)/ron.log 2>&1; cat $(BUILD)/ron.log
	@test $$(grep -c '^ron [a-z_]*: hs_ohm=[0-9.]*, ls_ohm=[0-9.]*' $(BUILD)/ron.log) -eq 5 \
	  || { echo "ron: a corner gave no on-resistance"; exit 1; }

efficiency: views
	signoff sim signoff/samdriv.toml efficiency --corner typical --samples 0 --at duty=0.1,0.5,0.9 -j 3 --out $(BUILD)/efficiency

waves: views
	signoff sim signoff/samdriv.toml waves --corner $(subst $(eval) ,$(comma),$(LINEARITY_CORNERS)) --samples 0 --at duty=0.1,0.5,0.9 \
	  -j 4 --out $(BUILD)/waves
	signoff sim signoff/samdriv.toml wake_waves --corner typical --samples 0 --out $(BUILD)/wake_waves

# Plots of the datasheet, drawn with matplotlib from a virtual environment
$(BUILD)/venv/bin/python:
	python3 -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/pip install --quiet matplotlib

plots: waves $(BUILD)/venv/bin/python
	$(BUILD)/venv/bin/python doc/plots.py

# Run each block's bench, and the duty bench, at the crossings of the ranges
CROSSINGS := ss_cold_lowvdd_highvin ss_cold_highvdd_lowvin ff_hot_lowvdd_lowvin ss_rc_low ff_rc_high
BLOCK_BENCHES := shifter hold bias switch buffer sequencer
crossings: views
	@rm -rf $(BUILD)/crossings
	@mkdir -p $(BUILD)/crossings
	@for corner in $(CROSSINGS); do \
	  for bench in $(BLOCK_BENCHES); do echo "$$bench $$corner"; done; \
	  for duty in 0.1 0.5 0.9; do echo "duty $$corner --at duty=$$duty"; done; \
	done | xargs -P 4 -L 1 sh -c 'name=$$0@$$1$${3:+_$$3}; echo "crossings: $$name"; \
	  signoff sim benches/blocks.toml $$0 --corner $$1 --samples 0 $$2 $$3 --out $(BUILD)/crossings/$$name \
	  >$(BUILD)/crossings/$$name.log 2>&1 || echo "crossings: $$name failed"'
	@tclsh benches/crossings.tcl $(BUILD)/crossings >$(BUILD)/crossings/table.md; status=$$?; \
	  cat $(BUILD)/crossings/table.md; exit $$status

test: views unit signoff pending

unit: views
	tclsh tests/coil.test
	tclsh tests/measure.test
	tclsh tests/linearity.test
	tclsh tests/model.test
	tclsh tests/wake.test
	tclsh tests/datasheet.test
	tclsh flow/reports.test

# Every configuration at once, each into its own log, printed whole when
# all have ended: core.toml's runs, two at a time, fill the cores that the
# macro's last long runs leave idle.
signoff: views
	@mkdir -p $(BUILD)/logs
	@pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); jobs=""; [ $$name = core ] && jobs="-j 2"; \
	  echo "signoff run $$config $$jobs"; \
	  signoff run $$config $$jobs >$(BUILD)/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "==== signoff run $$config"; cat $(BUILD)/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
