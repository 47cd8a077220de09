# hubphase build and tests
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml signoff/dev-%,$(wildcard signoff/*.toml))
LOOP_RUN := build/signoff/hubphase.sim.loop/spec/loop/$(CORNER)/lock
OSC_RUN := build/signoff/hubphase.sim.osc/spec/osc/$(CORNER)
COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null)

.PHONY: all deps netlists loop osc quad refloss plots doc-plots test unit signoff clean

all: deps netlists loop plots

# Python packages that the scripts and plots import, installed where missing
deps:
	@$(PYTHON) -c 'import numpy, matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q numpy matplotlib

netlists: $(NETLISTS)

# headless netlist, one cell a file; the top .subckt line stays commented as xschem writes it
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $<
	@test -s $@

# the whole loop on transistors at one corner: band search, preset and lock run
loop: netlists
	signoff sim signoff/hubphase.toml loop --corner $(CORNER) -j 1

# the ring's bands at one corner
osc: netlists
	signoff sim signoff/hubphase.toml osc --corner $(CORNER)

# the quadrature sweep at one corner, outside CI: 18 samples of 5 to 60 CPU-minutes each
quad: netlists
	signoff sim signoff/sweeps/quad.toml quad --corner $(CORNER)

# the reference stopped for 2 us with the logic closed around the whole deck, outside CI (DR8)
refloss: netlists
	signoff sim signoff/sweeps/refloss.toml refloss --corner ff_cold -j 1

# plots of the runs above, under build/ so that make leaves the work tree clean
PLOTS ?= build/plots

plots: deps loop osc
	@mkdir -p $(PLOTS)
	$(PYTHON) doc/plots/lock_transient.py $(LOOP_RUN)/wave.dat $(PLOTS)/lock_transient_$(CORNER).png \
	  --title "loop at N = 5, 0.25 GHz, $(CORNER), schematic, commit $(COMMIT)"
	$(PYTHON) doc/plots/tuning_curves.py $(OSC_RUN)/osc_points.txt $(PLOTS)/tuning_curves_$(CORNER).png \
	  --title "hp_ring bands with hp_reg, osc bench, $(CORNER), schematic, commit $(COMMIT)"

# the committed plots in doc/plots, remade from the same runs
doc-plots:
	$(MAKE) plots PLOTS=doc/plots

test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests

# every configuration whole; SIGNOFF FAIL (exit 1) stops the run, OPEN and PASS go on
signoff: netlists
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; status=$$?; \
	  cat build/$$(basename $$config .toml).signoff.log; \
	  if [ $$status -ne 0 ]; then echo "signoff run $$config failed (exit $$status)"; exit 1; fi; \
	  echo "== time in each bench of $$config (the time each run printed of itself)"; \
	  $(PYTHON) bench/run_times.py build/signoff/$$(basename $$config .toml)/spec || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
