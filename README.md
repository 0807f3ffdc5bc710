# Nevrange

Nevrange is a dual-range merged input channel for an industrial data-acquisition
chip on SKY130, built at transistor level from g5v0d10v5 devices for a 4.5 to
5.5 V supply over -40 to 125 C. Two inverting PGAs share one filtered input: the
high range maps +-2 V about `vcm` (2.5 V) to +-1.6 V, and the low range maps
+-0.25 V to +-1.6 V at eight times the gain. A virtual-ground sample-and-hold on
the low range's summing node keeps its saturated amplifier from pulling a
nonlinear current through the shared filter, so the merged channel gains at
least 8 dB of dynamic range over the high range alone with the same 16-bit ADC.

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
HOME, on commit 693a223: `signoff run` ended in SIGNOFF PASS for both
`signoff/nevrange.toml` and `signoff/pga_low.toml`, with `signoff/pending`
empty, in 13 min 3 s on 8 cores. Every transistor row simulates the extracted
`pga_low` (capacitance only) with the other blocks from their schematics,
which is what "extracted" means below; signoff's own table words these rows
"met on the schematic" because those other blocks are not drawn. `merge` and
`thd` run the transistor channel under `merge_ctrl` in Icarus through d_cosim.
Worst is over the corners tt, ss_cold, ss_hot and ff_hot. The datasheet,
`doc/datasheet.rst`, gives min, typical and max of every figure.

| row | limit | at tt | worst, corner | netlist | status |
|---|---|---|---|---|---|
| merge_typical: merge error under `merge_ctrl`, share of the active range's full scale | at most 0.5 % | 0.316 % | (tt only) | extracted | met |
| merge_corners | at most 0.5 % | 0.316 % | 0.441 %, ss_hot | extracted | met |
| merge_routing (the project's own row): settled samples inside the low range taken from the high range | 0 | 0 | 0 at every corner | extracted | met |
| thd_hold: high-range THD at `out_high`'s sampling instants, 1.9 V 5 kHz, hold engaged | at most -80 dBc | -101.4 dBc | -98.7 dBc, ff_hot | extracted | met |
| thd_hold_stretch | at most -90 dBc at tt | -101.4 dBc | | extracted | stretch, met |
| gain_mismatch: \|mean\| + 3 sigma, 30 samples | within +-0.5 % | -0.263 % | -0.266 %, ff_hot | extracted | met |
| noise_low: 10 Hz to 100 kHz, referred to ain | at most 18 uV | 10.06 uV | 12.04 uV, ss_hot | extracted | met |
| droop at 125 C | at most 5 mV/s | 0.076 mV/s | 0.114 mV/s, ff_hot | extracted | met |
| recovery, both signs, hold offset 0 and +-10 mV | at most 15 us | 7.97 us | 10.83 us, ss_hot | extracted | met |
| supply current, from the vdd pin | at most 1.7 mA at tt | 1.128 mA | (tt only) | extracted | met |
| dr_gain: merged dynamic range over the high range's | at least 8 dB | 14.55 dB | 14.20 dB, ss_hot | model, corner noise from extracted | met |
| dr_gain_stretch | at least 12 dB | 14.55 dB | 14.20 dB, ss_hot | model | stretch, met |
| stability: least phase margin of four loops | at least 45 deg | 75.1 deg | 69.4 deg, ff_hot | extracted | met |
| startup after a 100 us ramp | at most 50 us | 0 us | 0 us | extracted | met (bias within 1 % before the ramp ends) |
| model_agreement: model's low-range gain against the extracted channel's | at most 0.2 % | 0.00011 % | 0.00011 %, tt | model and extracted | met |
| logic_bench: failures of the Icarus bench around the model | 0 | 0 | (one run) | RTL | met |
| logic_reset: output bits unknown after reset | 0 | 0 | (one run) | RTL | met |
| flow_slack_slow, flow_slack_fast: worst of setup and hold, 5 % derate, routed | at least 0 ns | | 0.441 ns slow, 0.107 ns fast | sky130hd layout | met |
| flow_violations: routing DRC and antenna | 0 | 0 | (one run) | sky130hd layout | met |
| pga_low_gain: dc gain of the drawn block against -6.4 | within +-0.25 % | -0.013 % | -0.019 %, ff_hot | layout | met |
| pga_low drc and lvs | zero errors, a match | | | layout | met |

Other figures of the same run: THD without the hold -47.4 dBc at tt (-45.97
to -49.6 dBc over the corners) and the stand-in's held value -83.7 dBc with the
hold at tt, which is the stand-in's own charge injection; each range's sampled
noise at tt, 18.5 uV (low) and 88.3 uV (high) at `ain`, and with the ADC's
45 uV in the model records 20.0 uV and 106.7 uV; dynamic ranges of 82.5 dB
(high range) and 97.0 dB (merged) at tt. Beside its gain, the `model` bench
prints the model's poles, offsets and noise against the transistors' (at tt a
low-range pole of 174.0 kHz against 170.2 kHz extracted, and 19.9 uV of noise
with the ADC's on both sides). The simulated THD leaves out the poly
resistors' voltage coefficient, which the kit's model does not carry. The
planted faults `hold_tgate` (a transmission gate on the hold node),
`rnet_low_unit` (one R_FB_L unit entered 7 um long in the network's schematic,
from which the model takes its resistances), `settle_count` (the settle count
read one conversion late) and `array_dummy` (the end dummy of the resistor row
wired into R_FB_L) were caught by the rows droop, model_agreement, logic_bench
and by LVS of `pga_low`.

The input-offset difference between the ranges before trim, low range less
high range and referred to `ain`, is -0.46 mV mean and 6.17 mV at 3 sigma at
tt, and at most 6.53 mV at 3 sigma (ss_cold), from the same run's `gain`
bench (30 mismatch samples a corner) and, to the digits shown, from
`make offsets` on commit a828b20 (`doc/offsets.rst`). Before trim this
difference dominates the THD of the merged code (`doc/thd_budget.rst`, made
by `make budget` on the model).

Each block's shortest bench also ran once at six crossed corners outside CI
(`make crossed`, `doc/crossed_corners.rst`), and none missed a limit.

## Layout

`pga_low` is drawn by `layout/pga_low.tcl` from the kit's Magic device
generators and measures 289.6 x 220.2 um (63,790 um2). The 5 R_IN_L and 32
R_FB_L units share one row of 39 equal units with a dummy at each end, R_IN_L
on five units placed symmetrically about the centre one, so both strings have
the row's centroid. The op-amp sits below the row's left end with its input
pair common-centroid and its mirror interdigitated, each with dummies, and
C_FB_L sits beside it, clear of the row and the pair. A substrate ring taps
the block. The picture below is drawn by `make plots`.

![pga_low layout](doc/pga_low_layout.png)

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
Longer runs are make targets whose results are recorded in `doc/`: `make offsets`
(the offset table, 30 mismatch samples a corner), `make budget` (the THD budget
on the model), `make crossed` (each block's shortest bench at crossed corners)
and `make plots` (the datasheet's pictures from a run, which needs matplotlib).
`make logic` and `make flow` run the logic's benches and its OpenROAD flow on
their own.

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

The ports of `merge_ctrl` are in the datasheet. `preset` is an addition to the
channel's original port list. Without it a
full-scale input present from reset never yields a valid hold (design review,
case 9).

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | xschem leaf cells: `opamp`, `bias_gen`, `rnet_high`, `rnet_low`, `tgate`, `tgate_wide`, `hold_switch`, `level_shifter` |
| `spice/` | hand-written levels: `pga_high`, `pga_low`, `sample_hold`, `nevrange` |
| `benches/` | ngspice decks, the shared channel fixture, the ADC sampler stand-in, the bench quantizer and the cosimulation wrapper around `merge_ctrl`; `stimuli.py` writes the staircase and the sine into `build/stimuli/` |
| `meas/` | THD, merge-error and dynamic-range measurements that signoff runs |
| `rtl/` | `merge_ctrl.sv`, the range-select and hold-timing logic, and its Icarus benches in `rtl/tb/` |
| `model/` | the real-number SystemVerilog model of the channel with its two 16-bit ADCs, and the `model` bench that takes its parameters from block runs |
| `flow/` | the logic's run through the kit's stock OpenROAD flow on sky130hd |
| `corners/` | the crossed-corner configuration, outside CI |
| `tests/` | tests of the measurements; `tests/cases/` holds their fixed inputs, `tests/faults/` the planted faults |
| `layout/` | `pga_low.tcl`, the Magic script of the drawn low-range PGA; `make layout` writes `build/layout/pga_low.gds` |
| `signoff/` | `nevrange.toml` (the channel, kind models) and `pga_low.toml` (the drawn block, kind analog), the locked limits they include, and `pending` |
| `doc/` | the datasheet, the design review table, design failures, crossed corners, the offset table that `make offsets` writes with `offsets.py`, the THD budget that `make budget` writes with `budget.py`, and the pictures that `make plots` draws |

Netlists of the leaf cells are generated by `make netlists` into `build/cells/`,
and the layout by `make layout`; neither is committed, nor is any extraction.
