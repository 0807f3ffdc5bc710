PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

CONFIG := signoff/nevrange.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
PYTHON ?= python3

STIMULI := build/stimuli/merge.spice build/stimuli/thd.spice

# drawn blocks, one magic script each; opamp.tcl is the cell they place
BLOCKS := $(filter-out opamp,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUTS := $(BLOCKS:%=build/layout/%.gds)

.PHONY: all netlists stimuli cosim layout plots sim test unit signoff simulated offsets budget crossed ledger thd_curve calibration logic flow clean

all: netlists stimuli layout cosim

netlists: $(NETLISTS)

stimuli: $(STIMULI)

cosim: build/cosim/channel_logic.vvp

layout: $(LAYOUTS)

# the datasheet's pictures, redrawn by hand after a layout change or a new run;
# RUN names the signoff folder of the run that the datasheet quotes
RUN ?= build/signoff/nevrange

plots: $(BLOCKS:%=doc/%_layout.png)
	$(PYTHON) doc/plot_runs.py merge doc/merge_error.png $(RUN)/spec/merge/tt
	$(PYTHON) doc/plot_runs.py thd doc/thd_spectrum.png $(RUN)/spec/thd/tt $(RUN)/spec/thd_nohold/tt
	$(PYTHON) doc/plot_runs.py noise doc/noise_spectrum.png $(RUN)/spec/dr/tt

build/stimuli/%.spice: benches/stimuli.py
	@mkdir -p build/stimuli
	$(PYTHON) benches/stimuli.py $* $@

build/cells/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p build/cells
	xschem --rcfile cells/xschemrc -n -s -q -x -o build/cells $< </dev/null >build/cells/$*.log 2>&1 || (cat build/cells/$*.log; exit 1)
	@test -s $@ || (echo "xschem wrote no netlist for $*"; cat build/cells/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "$@ is not a subcircuit"; exit 1)

# merge_ctrl as the transistor benches run it through d_cosim
build/cosim/channel_logic.vvp: benches/channel_logic.sv rtl/merge_ctrl.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# magic exits 0 after a script error, so the views left from an earlier run are removed first
build/layout/%.gds: layout/%.tcl layout/opamp.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.lef
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/$*.tcl </dev/null >build/layout/$*.log 2>&1 || (cat build/layout/$*.log; exit 1)
	@test -s $@ || (echo "magic wrote no layout for $*"; tail -20 build/layout/$*.log; exit 1)
	@test -s build/layout/$*.lef || (echo "magic wrote no lef for $*"; tail -20 build/layout/$*.log; exit 1)

# the channel's macro places the four drawn blocks, and the pair places the macro
build/layout/nevrange.gds: build/layout/pga_low.gds build/layout/pga_high.gds build/layout/sample_hold.gds build/layout/bias_gen.gds
build/layout/nevrange_pair.gds: build/layout/nevrange.gds

doc/%_layout.png: build/layout/%.gds doc/plot_layout.py
	$(PYTHON) doc/plot_layout.py $< $@

# main bench at typical
sim: all
	signoff sim $(CONFIG) merge --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# every configuration runs, and any that fails fails the target
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit signoff simulated

# which extracted netlists each bench of the last signoff run simulated, at
# its nominal corners; a run that left no netlist fails
simulated:
	@found=0; for cells in build/signoff/*/spec/*/*/cells.spice; do \
	  run=$${cells%/cells.spice}; case $$run in *_sample_*) continue;; esac; found=1; \
	  echo "$${run#build/signoff/}: $$(sed -n 's/^\* \(.*\), extracted by Magic$$/\1/p' $$cells | tr '\n' ' ')"; \
	done; test $$found = 1 || { echo "no signoff run to read"; exit 1; }

# offset difference table at every corner, 300 samples each, outside ci
# (about 97 cpu-minutes); OFFSET_CORES sets the cores of each corner's run
OFFSET_CORES ?= 2

offsets: all
	$(PYTHON) doc/offsets.py --cores $(OFFSET_CORES)

# thd budget of the merged code on the model at tt; the mismatch figures are the
# gain row's |mean| + 3 sigma and the offset difference's 3 sigma and mean at tt
# from the ci run that the datasheet names
BUDGET_MISMATCH_PCT ?= 0.291
BUDGET_OFFSET_MV ?= 6.46
BUDGET_OFFSET_MEAN_MV ?= 0.658

budget: all
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) doc/budget.py build/signoff/nevrange.sim.model/spec/model/tt/model_parameters.txt \
	  $(BUDGET_MISMATCH_PCT) $(BUDGET_OFFSET_MV) $(BUDGET_OFFSET_MEAN_MV) doc/thd_budget.rst

# crossed corners, each block's shortest bench once, outside ci
CROSSED_CORNERS := ss_cold_rc_low ss_cold_vdd_high ff_hot_vdd_low ff_hot_rc_high sf_cold fs_cold
CROSSED_BENCHES := opamp switch startup droop pga_low_gain gain stability

crossed: all
	@status=0; for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
	  signoff sim corners/crossed.toml $$bench --corner $$corner --samples 0 -j 1 --out build/crossed/$$corner.$$bench || status=1; \
	done; done; exit $$status

# cpu time of every bench at every corner, one signoff sim each, JOBS at a time
JOBS ?= 8

ledger: all
	$(PYTHON) doc/ledger.py $(JOBS) build/ledger.md

# thd against frequency under merge_ctrl on the extracted core, three runs at a time, outside ci
thd_curve: all build/stimuli/thd_curve.spice
	$(PYTHON) doc/thd_curve.py

# the calibration's eight cases on the model at every corner, three corners at a time, outside ci
CALIBRATION_RUNS ?= build/calibration

calibration: all
	CALIBRATION_CASES=all $(PYTHON) model/calibration.py sweep 3 $(CALIBRATION_RUNS) doc/calibration.rst

# range-select logic: bench around the channel model and reset test, in Icarus
logic:
	$(PYTHON) rtl/tb/run.py

# the logic through the kit's stock OpenROAD flow on sky130hd
flow:
	$(PYTHON) flow/run.py

clean:
	rm -rf build
