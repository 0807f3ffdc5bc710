# Nevrange

Nevrange is a dual-range merged input channel for an industrial data-acquisition
chip on SKY130, built at transistor level from g5v0d10v5 devices for a 4.5 to
5.5 V supply over -40 to 125 C. Two inverting PGAs share one filtered input: the
high range maps +-2 V about `vcm` (2.5 V) to +-1.6 V, and the low range maps
+-0.25 V to +-1.6 V at eight times the gain. A virtual-ground sample-and-hold on
the low range's summing node keeps its saturated amplifier from pulling a
nonlinear current through the shared filter, so the merged channel gains at
least 8 dB of dynamic range over the high range alone with the same 16-bit ADC.
The range-select logic `merge_ctrl` also trims the merged code in the
background, so that it stays continuous where it changes range: the low range
sets the offset and the high range the gain.
The whole analog core is drawn in Magic (both PGAs, the sample-and-hold and the
bias generator, on one shared op-amp cell), the channel is drawn as one macro
from those four blocks, and every row below simulates that macro extracted. A
second macro, `nevrange_pair`, places two channels mirrored about a shared
strip, and its crosstalk is a row of its own.

```
 source -- 1k --+-- ain --+-- R_IN_H --+-- sum_high --[opamp]-- out_high -- sampler 10 pF
                |         |            +-- R_FB_H || C_FB_H -- fb_high (= out_high)
               1n         |
                |         +-- R_IN_L --+-- sum_low ---[opamp]-- out_low --- sampler 10 pF
               gnd                     +-- R_FB_L || C_FB_L -- fb_low (= out_low)
                                       |
                                       +-- preset mux -- F1 -- SW1 (tgate, guard, pfet) -- C_hold -- F2 --+
                                       +---------------------------- SW2 (wide tgate) ---------------------+
 vcm -> both PGAs' + inputs, the preset mux and C_hold's bottom plate; bias_gen -> four op-amps
 level shifters 1.8 V -> 5 V drive SW1, SW2 and the preset mux, open at power-up
 merge_ctrl (1.8 V logic): code_high, code_low -> track, drive, preset, merged[18:0]
```

## Results

The figures come from one run of `.ci/run` in a fresh clone with an empty
HOME, on commit d5f6c76 (the runs on 7b2c499 before it and on 5916676 after
it, with the same circuit, layout, logic and benches, gave the same figures
for every row): `signoff run` ended in SIGNOFF PASS for every
configuration in `signoff/` (`nevrange`, `nevrange_macro`, `nevrange_pair`,
`pga_high`, `pga_low`, `sample_hold`, `bias_gen`), with `signoff/pending`
empty. Every row of the channel simulates the macro `nevrange` extracted flat
from its layout (capacitance only), with its four drawn blocks and the top
level's wiring, and only the benches' ADC stand-ins from their SPICE; the
stability bench builds the channel from the four blocks' own extractions to
break each loop between them, and the `model` bench also runs the leaf
schematics alone for its block parameters. signoff's own table words the
channel's rows "met on the schematic" because `nevrange` is a configuration
of kind models and the stand-ins' switch has no layout. `merge` and `thd` run
the channel under `merge_ctrl` in Icarus through d_cosim. Worst is over the
corners tt, ss_cold, ss_hot and ff_hot. The datasheet, `doc/datasheet.rst`,
gives min, typical and max of every figure.

| row | limit | at tt | worst, corner | netlist | status |
|---|---|---|---|---|---|
| merge_typical: merge error under `merge_ctrl`, share of the active range's full scale | at most 0.5 % | 0.344 % | (tt only) | extracted macro | met |
| merge_corners | at most 0.5 % | 0.344 % | 0.480 %, ss_hot | extracted macro | met |
| merge_routing (project row): settled samples inside the low range taken from the high range | 0 | 0 | 0 at every corner | extracted macro | met |
| thd_hold: high-range THD at `out_high`'s sampling instants, 1.9 V 5 kHz, hold engaged, with the bench's ADC stand-in as the load | at most -80 dBc | -105.8 dBc | -102.0 dBc, ss_hot | extracted macro | met |
| thd_hold_stretch | at most -90 dBc at tt | -105.8 dBc | | extracted macro | stretch, met |
| thd_nohold (project row): the same sine with the hold never engaged | at least -60 dBc | -47.4 dBc | -49.6 dBc, ss_hot | extracted macro | met |
| gain_mismatch: \|mean\| + 3 sigma, 30 samples | within +-0.5 % | -0.210 % | -0.213 %, ff_hot | extracted macro | met |
| pole_match (project row): low range's pole against the high range's | within +-2 % | +0.19 % | +0.71 %, ff_hot (-0.35 %, ss_cold) | extracted macro | met |
| pole_match_stretch | within +-1 % | +0.19 % | +0.71 %, ff_hot | extracted macro | stretch, met |
| pole_match_spread (project row): the same, \|mean\| + 3 sigma over the 30 samples | within +-2 % | +0.73 % | -1.19 %, ss_cold | extracted macro | met |
| noise_low: 10 Hz to 100 kHz, referred to ain | at most 18 uV | 10.03 uV | 12.00 uV, ss_hot | extracted macro | met |
| droop at 125 C | at most 5 mV/s | 0.076 mV/s | 0.127 mV/s, ff_hot | extracted macro | met |
| recovery, both signs, hold offset 0 and +-10 mV, timed from SW2's release with the input settled at the low range's far edge | at most 15 us | 7.56 us | 10.30 us, ss_hot | extracted macro | met |
| supply current, from the vdd pin | at most 1.7 mA at tt | 1.177 mA | (tt only) | extracted macro | met |
| dr_gain: merged dynamic range over the high range's | at least 8 dB | 14.26 dB | 13.89 dB, ss_hot | model, corner noise from the extracted macro | met |
| dr_gain_stretch | at least 12 dB | 14.26 dB | 13.89 dB, ss_hot | model | stretch, met |
| stability: least phase margin of four loops | at least 45 deg | 66.0 deg | 59.0 deg, ff_hot | extracted blocks | met |
| startup after a 100 us ramp | at most 50 us | 0 us | 0 us | extracted macro | met (bias within 1 % before the ramp ends) |
| model_agreement: model's low-range gain against the channel's | at most 0.2 % | 0.00004 % | 0.00017 %, ss_cold | model and extracted macro | met |
| model_pole_high, model_pole_low (project rows): the model's poles against the channel's | at most 0.3 % | 0.00001 % | 0.00001 % | model and extracted macro | met |
| calibration_thd (project row): merged code's THD after calibration, 0.5 V 1 kHz, worst of eight offset and gain cases | at most -80 dBc | -85.6 dBc (`make calibration`) | -84.6 dBc, ss_hot (CI runs ss_hot alone) | model, corner noise and poles from the extracted macro | met |
| calibration_linearity (project row): merged code's deviation from its best straight line after calibration | at most 0.1 % | 0.0060 % (`make calibration`) | 0.0052 %, ss_hot (CI) | model, as above | met |
| logic_bench: failures of the Icarus bench around the model (20 cases, 12 of them on the calibration and the release rule) | 0 | 0 | (one run) | RTL | met |
| logic_reset: output bits unknown after reset | 0 | 0 | (one run) | RTL | met |
| flow_slack_slow, flow_slack_fast: worst of setup and hold, 5 % derate, routed, 2,981 cells | at least 0 ns | | 0.531 ns slow, 0.108 ns fast | sky130hd layout | met |
| flow_violations: routing DRC and antenna | 0 | 0 | (one run) | sky130hd layout | met |
| macro_pole_match (project row, `nevrange_macro`): the pole difference on the macro alone | within +-2 % | +0.19 % | +0.71 %, ff_hot (-0.35 %, ss_cold) | macro layout | met |
| crosstalk (project row, `nevrange_pair`): B's `out_low` at its sampling instants over the low range's gain, against A's 1.9 V 5 kHz sine with its hold engaged; supplies through 0.5 Ohm and 1 nH, `vcm` through 10 Ohm | at most -100 dB | -160.4 dB | -158.4 dB, ss_hot | pair layout | met |
| crosstalk_stretch | at most -120 dB | -160.4 dB | -158.4 dB, ss_hot | pair layout | stretch, met |
| crosstalk_floor (project row): the same with A's source also at `vcm`, the bench's own floor | at most -110 dB at tt | -220.0 dB | (tt only) | pair layout | met |
| pga_high_gain: dc gain of the drawn block against -0.8 | within +-0.25 % | -0.008 % | -0.010 %, ff_hot | block layout | met |
| pga_low_gain: dc gain of the drawn block against -6.4 | within +-0.25 % | -0.013 % | -0.019 %, ff_hot | block layout | met |
| sample_hold_drive: `sum` driven through SW2 against its value as SW1 opened | within +-10 mV | -1.99 to +2.38 mV | -3.30 to +3.61 mV, ss_hot | block layout | met |
| bias_gen_currents: each output against its value at tt | 0.6 to 1.8 | 1.004 | 0.669, ss_cold; 1.616, ff_hot | block layout | met |
| drc (the kit's KLayout deck and Magic), lvs, lef of each drawn block, the macro and the pair | zero errors, a match | | | layout | met |

Other figures of the same run: the stand-in's held value reads -83.8 dBc with
the hold at tt, which is the stand-in's own charge injection. The stand-in is
the `tgate` cell (4 um nfet, 8 um pfet, L 0.5 um) onto 10 pF of MIM returned
to `vss`, clocked through 1 kOhm and tracking 2.5 us of each 5 us; its switch
kicks `out_high` at each sampling edge, so the THD at `out_high` holds for
this stand-in only, and another ADC needs its own run. Each range's
sampled noise at tt, without the stand-in's own kT/C (which the ADC's 45 uV
already holds), is 19.1 uV (low) and 87.0 uV (high) at `ain`, and 19.3 uV and
89.6 uV with it; with the ADC's noise the model's records give 20.5 uV and
105.7 uV and dynamic ranges of 82.5 dB (high range) and 96.8 dB (merged) at
tt. The poles at tt are 178.07 kHz (high) and 178.42 kHz (low), and the
model, which takes them from the channel, gives them back within 0.00001 %
from a sine through it. Over the 30 mismatch samples the pole difference
has a sigma of 0.18 % at tt and 0.28 % at ss_cold, where its mean is
-0.35 % (`doc/pole_spread.rst` gives what spreads it). The simulated THD
leaves out the poly resistors' voltage coefficient, which the kit's model
does not carry. `merge` runs the calibration from reset through the
staircase, as the channel ships. The top level adds 279 fF between `out_low`
and `sum_low` in the macro's extraction, most of it `pga_low`'s own, and the
layout script computes `sum_low`'s route at 1.25 Ohm. Outside CI,
`make thd_curve` on the extracted core gives -99.5 to -106.2 dBc at
`out_high` from 0.5 to 5 kHz at tt (-88.0 dBc at 1 kHz before the release
rule was changed) and -99.6 dBc at 0.5 kHz at ss_hot (`doc/thd_curve.rst`,
on commits before the macro and the op-amp's new bias chain, and not rerun).

The planted faults were caught: `cap_unit` (C_FB_L drawn and entered with
C_FB_H's 28.5 um unit) by pole_match, `sample_hold_guard_well` (the hold
pfet's well strapped to `vdd`) by droop and by LVS of `sample_hold`,
`rnet_low_unit` (one R_FB_L unit entered 7 um long in the network's schematic,
from which the model takes its resistances) by model_agreement, `settle_count`
(the settle count read one conversion late) and `calibration_gain_side` (g
learning from each far pair's own error in place of the difference of
opposite signs) by logic_bench, `array_dummy` (the end dummy of the resistor
row wired into R_FB_L) by LVS of `pga_low`, and `out_low_beside_sum_low`
(`out_low` taken to the top-left corner on metal4 under `sum_low`'s route,
157 fF more between them) by macro_pole_match at tt and ss_cold.

The input-offset difference between the ranges before trim, low range less
high range and referred to `ain`, is +0.09 mV mean and 5.17 mV at 3 sigma at
tt, and at most 5.54 mV at 3 sigma (ss_cold), from 300 mismatch samples a
corner of the `gain` bench on the extracted macro, run by `make offsets` on
commit 9c3a768 outside CI (`doc/offsets.rst`). The gain_mismatch row's 30
samples in CI are the first 30 of these, and fix a 3-sigma figure only to
within about -20 % to +34 %. Before trim this difference dominates the THD
of the merged code: the THD budget, on the op-amp's former bias chain with
6.46 mV at 3 sigma from 30 samples, gave -42.2 dBc for a 0.5 V, 1 kHz sine,
against -67.3 dBc for the gain mismatch and the quantization floor for the
poles (`doc/thd_budget.rst`, made by `make budget` on the model on commit 38ea953,
with the calibration off, and not rerun).

The merge figure at every corner is the first sample after SW2 closes on the
staircase's first exit to -1.9 V (52.5 us), the plan's fast exit, with
0.020 % of margin at ss_hot. Each block's shortest bench also ran once at six
crossed corners outside CI on commit fbdccda, before the rest of the core was
drawn (`make crossed`, `doc/crossed_corners.rst`), and none missed a limit.

## CPU time

CI's CPU time is a budget of its own: a later machine may have two cores
against CI's limit of two hours, so CI must stay within 141 CPU-minutes.
`time bash .ci/run` on commit d5f6c76, in the run above on eight cores, took
44 min 26 s of wall time and 137.1 minutes of CPU time (134.9 user, 2.2
system), within the 141 but with under 3 % to spare. The run before it, on
commit 7b2c499 with the same decks and the same figures, took 31 min 3 s and
109.9 CPU-minutes for everything but `pga_low`'s configuration (about 1.5
CPU-minutes), which a stopped earlier run had left a file in, so the same
work read 111 and 137 CPU-minutes on two runs an hour apart with nothing else
running. The run on commit 5916676, whose benches and drawn geometry are
those of d5f6c76 (the offset script, its tests and documents changed), took
47 min 9 s and 167.5 CPU-minutes (165.1 user, 2.4 system), again with
nothing else running: 19 % over the 141, so CI does not hold its budget
now. Commit 3b39332, before the macro and the pair, took 119.8
CPU-minutes. The same work has read 111 to 168 CPU-minutes on this machine,
a spread far larger than what the two new configurations cost less the
flow's reuse of global routing's pin access (about 3.7 CPU-minutes), so the
budget has no margin: the next step that adds a bench must first make a
deck cheaper (`merge`, a third of CI's time, is the candidate). No run was
held to two cores.

The ledger below comes from `make ledger` on commit ac74510, six runs at a
time on eight cores, and is laid out by `doc/ledger.py` in whole seconds. It
runs each bench at every corner that a row reads it as a `signoff sim` of its
own, and each drawn block's, the macro's and the pair's layout checks. Every
`signoff sim` extracts its cells again, which `signoff run` does once, and a
fault is counted at the cost of its row's whole bench. This run shared the
machine with a flow run and the calibration sweep of `make calibration`
(about eleven busy processes on eight cores for its first half), and it
reads about 45 % above the ledger of commit a659f94 for the same decks
(`merge` 45.5 against 31.2 CPU-minutes), so its sum of 225.8 CPU-minutes
says more about the load than about CI; the CI runs above are the figures
held against the budget. Its `flow` line predates the reuse of pin access.
The new lines are the macro's pole bench (2.3), layout checks (3.0) and
planted fault (2.3), and the pair's crosstalk (15.2), floor at tt (3.5) and
layout checks of the flattened pair (6.6). Measured by themselves, with
fewer runs alongside, crosstalk took 122 to 177 CPU-seconds a corner on the
blocks' extractions before the pair was drawn, and 187 CPU-seconds at tt on
the pair's extraction (its extraction included), under the 200 that a corner
may take.

| configuration | bench | tt | ss_cold | ss_hot | ff_hot | no corner | CPU-minutes |
|---|---|---|---|---|---|---|---|
| bias_gen | currents | 6 | 6 | 6 | 6 |  | 0.4 |
| bias_gen | lock,drc,lvs,pex,lef |  |  |  |  | 18 | 0.3 |
| nevrange | thd | 215 | 217 | 194 | 232 |  | 14.3 |
| nevrange | thd_nohold | 114 | 123 | 121 | 122 |  | 8.0 |
| nevrange | merge | 687 | 684 | 645 | 712 |  | 45.5 |
| nevrange | noise | 38 | 37 | 37 | 38 |  | 2.5 |
| nevrange | droop | 36 | 37 | 36 | 37 |  | 2.4 |
| nevrange | gain | 230 | 240 | 224 | 209 |  | 15.1 |
| nevrange | recovery | 124 | 130 | 130 | 134 |  | 8.6 |
| nevrange | stability | 47 | 55 | 45 | 47 |  | 3.2 |
| nevrange | supply | 71 |  |  |  |  | 1.2 |
| nevrange | startup | 67 | 66 | 64 | 63 |  | 4.3 |
| nevrange | model | 138 | 138 | 141 | 133 |  | 9.2 |
| nevrange | dr | 95 | 93 | 94 | 91 |  | 6.2 |
| nevrange | logic |  |  |  |  | 227 | 3.8 |
| nevrange | calibration |  | 253 |  |  |  | 4.2 |
| nevrange | flow |  |  |  |  | 1295 | 21.6 |
| nevrange | fault cap_unit (spec:pole_match) |  |  |  |  | 903 | 15.1 |
| nevrange | fault sample_hold_guard_well (spec:droop) |  |  |  |  | 146 | 2.4 |
| nevrange | fault rnet_low_unit (spec:model_agreement) |  |  |  |  | 551 | 9.2 |
| nevrange | fault settle_count (spec:logic_bench) |  |  |  |  | 227 | 3.8 |
| nevrange | fault calibration_gain_side (spec:logic_bench) |  |  |  |  | 227 | 3.8 |
| nevrange_macro | pole | 35 | 35 | 35 | 34 |  | 2.3 |
| nevrange_macro | lock,drc,lvs,pex,lef |  |  |  |  | 183 | 3.0 |
| nevrange_macro | fault out_low_beside_sum_low (spec:macro_pole_match) |  |  |  |  | 139 | 2.3 |
| nevrange_pair | crosstalk | 231 | 227 | 217 | 234 |  | 15.2 |
| nevrange_pair | crosstalk_floor | 212 |  |  |  |  | 3.5 |
| nevrange_pair | lock,drc,lvs,pex,lef |  |  |  |  | 397 | 6.6 |
| pga_high | gain | 11 | 11 | 11 | 11 |  | 0.7 |
| pga_high | lock,drc,lvs,pex,lef |  |  |  |  | 58 | 1.0 |
| pga_low | gain | 11 | 10 | 10 | 10 |  | 0.7 |
| pga_low | lock,drc,lvs,pex,lef |  |  |  |  | 44 | 0.7 |
| pga_low | fault array_dummy (lvs) |  |  |  |  | not a bench | 0.0 |
| sample_hold | drive | 48 | 48 | 49 | 47 |  | 3.2 |
| sample_hold | lock,drc,lvs,pex,lef |  |  |  |  | 90 | 1.5 |
| sample_hold | fault sample_hold_guard_well (lvs) |  |  |  |  | not a bench | 0.0 |

bias_gen: 0.7 CPU minutes
nevrange: 184.3 CPU minutes
nevrange_macro: 7.7 CPU minutes
nevrange_pair: 25.3 CPU minutes
pga_high: 1.7 CPU minutes
pga_low: 1.4 CPU minutes
sample_hold: 4.7 CPU minutes
all: 225.8 CPU minutes

## Layout

Each drawn block is one Magic Tcl script in `layout/` that places the kit's
device generators and wires them itself, and writes the block's GDS and LEF
into `build/layout/`. `layout/opamp.tcl` draws the op-amp once, as the cell
that both PGAs and the sample-and-hold place, and holds the few drawing
procedures the scripts share. The pictures are drawn by `make plots`.

| block | size (um) | area (um2) | contents |
|---|---|---|---|
| `opamp` | 118.0 x 119.4 | 14,085 | input pair as one row M1 M2 M2 M1 of 50 um fingers with a dummy at each end, mirror M3 M4 M4 M3, Miller capacitor as four MIM units clear of the pair, the bias diode MB1 and its full copy MB2 in two common-centroid rows with dummies, taps within 15 um of every diffusion |
| `pga_low` | 289.2 x 220.2 | 63,707 | 39 units in one row, R_IN_L on five units about the centre one, C_FB_L as four 27.82 um MIM units beside the op-amp |
| `pga_high` | 259.8 x 222.5 | 57,790 | 20 units in one row, R_IN_H and R_FB_H each mirrored about the row's middle, C_FB_H as sixteen 28.5 um MIM units |
| `sample_hold` | 318.2 x 256.2 | 81,552 | F1 and F2, the preset mux, SW1 and SW2, three level shifters with their thin-oxide parts on `vdd_logic` in one corner, the 20 pF hold as twelve MIM units on `vcm` and a 6.7 pF guard capacitor; the hold node is short, ringed by `guard` and touched by no nfet diffusion |
| `bias_gen` | 85.9 x 72.2 | 6,203 | the 1:4 core pair common-centroid with dummies, the two core resistors side by side, the output mirrors in one row of equal fingers |

The two feedback networks bring the ranges' poles together by the size of
their capacitor units: extraction adds about 73 fF a MIM unit across each
network, and the low range's larger noise gain lengthens its time constant by
the op-amp's bandwidth term, so C_FB_L's unit is 4.7 % smaller in area than
C_FB_H's. The block `pga_low` keeps its single row: two rows would split
R_IN_L's five units three and two, and the strings would no longer share a
centroid.

The channel's macro, `layout/nevrange.tcl`, places the four blocks and wires
the top level itself, and the pair's, `layout/nevrange_pair.tcl`, places two
macros mirrored about a 30 um strip. Both write their LEF.

| macro | size (um) | area (um2) | contents |
|---|---|---|---|
| `nevrange` | 569.0 x 461.0 | 262,309 | `sample_hold` turned with its summing node facing `pga_low`'s across the top channel, `bias_gen` under it, `pga_low` over `pga_high` on the right; `sum_low` on metal5, 14 um wide and 180 um long between `vss` shields (1.25 Ohm at the kit's highest sheet and via resistance, computed and held under 5 Ohm by the script); the logic inputs straight from the level shifters' corner to the left edge |
| `nevrange_pair` | 1168.0 x 461.0 | 538,448 | channel B mirrored on the left, channel A on the right; `vcm`, `vdd` and `vss` across the strip to the bottom edge, the logic inputs and `vdd_logic` up the strip to the top edge, each `ain` on an outer edge |

![nevrange layout](doc/nevrange_layout.png)
![nevrange_pair layout](doc/nevrange_pair_layout.png)
![pga_low layout](doc/pga_low_layout.png)
![pga_high layout](doc/pga_high_layout.png)
![sample_hold layout](doc/sample_hold_layout.png)
![bias_gen layout](doc/bias_gen_layout.png)

## Running it

The project needs the tools of the chip image: ngspice with its Icarus bridge
(d_cosim), Icarus Verilog, xschem, Magic, KLayout, Yosys, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, the SKY130A kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. Only a run that ends in SIGNOFF PASS is
signed off, and SIGNOFF OPEN means that every failure is on `signoff/pending`.
On a fresh machine:

```
make sim     # the merge bench at typical
make test    # measurement tests, then signoff run on every configuration in signoff/
```

`.ci/run` installs the Python packages, checks the tools and runs `make test`.
Longer runs are make targets whose results are recorded in `doc/` or here:
`make offsets` (the offset table, 300 mismatch samples a corner, 97
CPU-minutes; 15.5 minutes with `OFFSET_CORES=7`), `make budget`
(the THD budget on the model), `make calibration` (the calibration's eight
cases on the model at every corner, `doc/calibration.rst`), `make thd_curve`
(THD against frequency on the extracted core, `doc/thd_curve.rst` and its
curve, about 50 CPU-minutes), `make crossed` (each block's shortest bench at
crossed corners), `make ledger` (the CPU ledger above) and `make plots` (the
datasheet's pictures from a run, which needs matplotlib). `make logic` and
`make flow` run the logic's benches and its OpenROAD flow on their own.

## Ports

| port | direction | meaning |
|---|---|---|
| ain | in | filter node behind the external 1 kOhm and 1 nF |
| vcm | in | 2.5 V common mode |
| out_high, out_low | out | outputs of the high and low range, +-1.6 V about vcm |
| track | in | 1.8 V logic, SW1 closed (F1 tracks onto the hold) |
| drive | in | 1.8 V logic, SW2 closed (F2 drives `sum_low` from the hold) |
| preset | in | 1.8 V logic, F1's input on `vcm` in place of `sum_low` |
| vdd, vdd_logic, vss | supply | 4.5 to 5.5 V, 1.6 to 1.95 V, ground |

On the macro `ain` lies on the right edge, `out_low` on the top and
`out_high` on the bottom, and the rest on the left edge, which the pair
shares. `nevrange_pair` has the ports `ain_a`, `ain_b`, `out_high_a`,
`out_low_a`, `out_high_b`, `out_low_b`, `track_a`, `drive_a`, `preset_a`,
`track_b`, `drive_b` and `preset_b` for its two channels, and one `vcm`,
`vdd`, `vdd_logic` and `vss`; the datasheet gives their edges.

The ports of `merge_ctrl` are in the datasheet. `preset` is an addition to the
channel's original port list. Without it a
full-scale input present from reset never yields a valid hold (design review,
case 9).

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | xschem leaf cells: `opamp`, `bias_gen`, `rnet_high`, `rnet_low`, `tgate`, `tgate_wide`, `hold_switch`, `level_shifter` |
| `spice/` | hand-written levels, the schematics that LVS compares: `pga_high`, `pga_low`, `sample_hold`, the channel `nevrange` (its four blocks) and `nevrange_pair` (two channels) |
| `layout/` | `opamp.tcl`, one Magic script for each drawn block, and the macros `nevrange.tcl` and `nevrange_pair.tcl`; `make layout` writes `build/layout/NAME.gds` and `.lef` |
| `benches/` | ngspice decks, the shared channel fixture, the ADC sampler stand-in, the bench quantizer and the cosimulation wrapper around `merge_ctrl`; `stimuli.py` writes the staircase and the sine into `build/stimuli/` |
| `meas/` | THD, merge-error, dynamic-range and crosstalk measurements that signoff runs |
| `rtl/` | `merge_ctrl.sv`, the range-select, hold-timing and calibration logic, and its Icarus benches in `rtl/tb/` |
| `model/` | the real-number SystemVerilog model of the channel with its two 16-bit ADCs, the `model` bench that takes its parameters from block runs and the channel's poles, and the `calibration` bench on the model |
| `flow/` | the logic's run through the kit's stock OpenROAD flow on sky130hd |
| `corners/`, `curves/` | the crossed-corner configuration and the THD curve's, outside CI |
| `tests/` | tests of the measurements; `tests/cases/` holds their fixed inputs, `tests/faults/` the planted faults |
| `signoff/` | `nevrange.toml` (the channel, kind models), one configuration of kind analog for each drawn block, `nevrange_macro.toml` (the macro alone) and `nevrange_pair.toml` (the pair and its crosstalk), the locked limits, and `pending` |
| `doc/` | the datasheet, the design review table, design failures, crossed corners, the offset table that `make offsets` writes with `offsets.py`, the THD budget that `make budget` writes with `budget.py`, the ledger script, and the pictures that `make plots` draws |

Netlists of the leaf cells are generated by `make netlists` into `build/cells/`,
and the layouts by `make layout`; neither is committed, nor is any extraction.
