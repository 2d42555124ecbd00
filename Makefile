# huedisc: build and run.
#   make netlists            xschem leaf cells -> build/netlist/CELL.spice, pattern -> build/stim/
#   make sim BENCH=x CORNER=tt   one bench at one corner through signoff (while designing)
#   make channel             the whole channel at tt: injected against detected slots, main figures
#   make test                what CI runs besides signoff: the project's own tests
#   make signoff             signoff run, whole; only SIGNOFF PASS is signed off
SHELL := bash
.SHELLFLAGS := -e -o pipefail -c
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := tia gain comparator dac bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
STIM := build/stim/pattern64.inc build/stim/single.inc
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/model
BENCH ?= channel
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: netlists sim channel test signoff clean
netlists: $(NETLISTS) $(STIM)

# xschem needs $HOME/.xschem, or some runs exit 1 with no netlist; one cell at a time.
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist "$$HOME/.xschem"
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1 || { cat build/netlist/$*.log; exit 1; }
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no subcircuit $* in the netlist"; exit 1; }

# Pattern sources: the 64-slot pattern (channel) and one event with 14 slots of tail (pulse).
STIM_DEPS := model/huedisc/pattern.py model/huedisc/channel.py benches/stimulus.py
build/stim/pattern64.inc: tests/cases/pattern64.txt $(STIM_DEPS)
	@mkdir -p build/stim
	$(PYTHON) benches/stimulus.py $< $@
build/stim/single.inc: tests/cases/single.txt $(STIM_DEPS)
	@mkdir -p build/stim
	$(PYTHON) benches/stimulus.py $< $@ 14

sim: netlists
	signoff sim signoff/huedisc.toml $(BENCH) --corner $(CORNER) -j $(JOBS)

channel: netlists
	signoff sim signoff/huedisc.toml channel --corner tt -j $(JOBS)

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/huedisc.toml -j $(JOBS)

clean:
	rm -rf build
