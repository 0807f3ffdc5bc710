PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

CONFIG := signoff/nevrange.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
PYTHON ?= python3

STIMULI := build/stimuli/merge.spice build/stimuli/thd.spice

.PHONY: all netlists stimuli layout plots sim test unit signoff offsets clean

all: netlists stimuli layout

netlists: $(NETLISTS)

stimuli: $(STIMULI)

layout: build/layout/pga_low.gds

# the layout's picture in doc/, redrawn by hand after a layout change
plots: doc/pga_low_layout.png

build/stimuli/%.spice: benches/pattern.py
	@mkdir -p build/stimuli
	$(PYTHON) benches/pattern.py $* $@

build/cells/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p build/cells
	xschem --rcfile cells/xschemrc -n -s -q -x -o build/cells $< </dev/null >build/cells/$*.log 2>&1 || (cat build/cells/$*.log; exit 1)
	@test -s $@ || (echo "xschem wrote no netlist for $*"; cat build/cells/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "$@ is not a subcircuit"; exit 1)

# magic exits 0 after a script error, so a gds left from an earlier run is removed first
build/layout/pga_low.gds: layout/pga_low.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/pga_low.tcl </dev/null >build/layout/pga_low.log 2>&1 || (cat build/layout/pga_low.log; exit 1)
	@test -s $@ || (echo "magic wrote no layout"; tail -20 build/layout/pga_low.log; exit 1)

doc/pga_low_layout.png: build/layout/pga_low.gds doc/plot_layout.py
	$(PYTHON) doc/plot_layout.py $< $@

# main bench at typical
sim: all
	signoff sim $(CONFIG) merge --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# every configuration runs, and any that fails fails the target
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit signoff

# offset difference table at every corner, 30 samples each
offsets: all
	$(PYTHON) doc/offsets.py

clean:
	rm -rf build
