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
 merge_ctrl (1.8 V logic, not built yet): code_high, code_low -> track, drive, preset, merged[18:0]
```

## Results

The figures come from one run of `.ci/run` in a fresh clone with an empty
HOME, on commit aa0df2b: `signoff run signoff/pga_low.toml` ended in SIGNOFF
PASS and `signoff run signoff/nevrange.toml` in SIGNOFF OPEN, with only the
items of `signoff/pending` failing. Every row of the channel simulates the
extracted `pga_low` (capacitance only) with the other blocks from their
schematics, which is what "extracted" means below; signoff's own table words
these rows "met on the schematic" because those other blocks are not drawn.
Worst is over the corners tt, ss_cold, ss_hot and ff_hot.

| row | limit | at tt | worst, corner | netlist | status |
|---|---|---|---|---|---|
| pga_low_gain: dc gain of the drawn block against -6.4 | within +-0.25 % | -0.013 % | -0.019 %, ff_hot | extracted | met |
| pga_low drc and lvs | zero errors, a match | | | layout | met |
| merge_typical: merge error, share of the active range's full scale | at most 0.5 % | 0.293 % | (tt only) | extracted | met |
| merge_corners | at most 0.5 % | 0.293 % | 0.410 %, ss_hot | extracted | met |
| merge_routing (the project's own row): settled samples inside the low range taken from the high range | 0 | 0 | 0 at every corner | extracted | met |
| thd_hold: high-range THD at `out_high`'s sampling instants, 1.9 V 5 kHz, hold engaged | at most -80 dBc | -101.3 dBc | -98.7 dBc, ff_hot | extracted | met |
| thd_hold_stretch | at most -90 dBc at tt | -101.3 dBc | | extracted | stretch, met |
| gain_mismatch: \|mean\| + 3 sigma, 30 samples | within +-0.5 % | -0.263 % | -0.266 %, ff_hot | extracted | met |
| noise_low: 10 Hz to 100 kHz, referred to ain | at most 18 uV | 10.06 uV | 12.04 uV, ss_hot | extracted | met |
| droop at 125 C | at most 5 mV/s | 0.076 mV/s | 0.114 mV/s, ff_hot | extracted | met |
| recovery, both signs, hold offset 0 and +-10 mV | at most 15 us | 7.97 us | 10.83 us, ss_hot | extracted | met |
| supply current, from the vdd pin | at most 1.7 mA at tt | 1.128 mA | (tt only) | extracted | met |
| stability: least phase margin of four loops | at least 45 deg | 75.1 deg | 69.4 deg, ff_hot | extracted | met |
| startup after a 100 us ramp | at most 50 us | 0 us | 0 us | extracted | met (bias within 1 % before the ramp ends) |
| dr_gain, dr_gain_stretch | at least 8 dB, 12 dB | | | model | pending: no model yet |
| model_agreement | at most 0.2 % | | | model | pending: no model yet |
| logic_bench, logic_reset | 0 | | | | pending: no logic yet |
| flow_slack_slow, flow_slack_fast, flow_violations | at least 0 ns, 0 | | | | pending: no logic yet |

Other figures of the same run: THD without the hold -47.4 dBc at tt (-45.97
to -49.6 dBc over the corners); the stand-in's held value, printed beside the
THD, -83.8 dBc with the hold at tt and -82.5 dBc at ss_cold, which is the
stand-in's own charge injection; the nonlinear part of `sum_low` while
driving 4.6 mV peak to peak at tt; op-amp currents of 234 uA for the high PGA
and F1 and 358 uA for F2 (the extracted low PGA's op-amp is not probed); phase
margins at tt of 75.1 (high PGA), 80.1 (low PGA), 80.5 (F1) and 76.6 deg (F2).
The simulated THD leaves out the poly resistors' voltage coefficient, which the
kit's model does not carry. The planted faults `hold_tgate` (a transmission
gate on the hold node) and `array_dummy` (the end dummy of the resistor row
wired into R_FB_L) were caught by the droop row and by LVS of `pga_low`.

The input-offset difference between the ranges before trim, low range less
high range and referred to `ain`, is -0.46 mV mean and 6.17 mV at 3 sigma at
tt, and at most 6.53 mV at 3 sigma (ss_cold), from `make offsets` on the
extracted `pga_low` (30 mismatch samples a corner, commit a828b20). The table
of every corner is in `doc/offsets.rst`.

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

The project needs the tools of the chip image: ngspice, xschem, Magic, KLayout,
the SKY130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run that
ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on
`signoff/pending`. On a fresh machine:

```
make sim     # the merge bench at typical
make test    # measurement tests, then signoff run on every configuration in signoff/
```

`.ci/run` installs the Python packages, checks the tools and runs `make test`.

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

`preset` is an addition to the channel's original port list. Without it a
full-scale input present from reset never yields a valid hold (design review,
case 9).

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | xschem leaf cells: `opamp`, `bias_gen`, `rnet_high`, `rnet_low`, `tgate`, `tgate_wide`, `hold_switch`, `level_shifter` |
| `spice/` | hand-written levels: `pga_high`, `pga_low`, `sample_hold`, `nevrange` |
| `benches/` | ngspice decks, the shared channel fixture and the ADC sampler stand-in; `pattern.py` writes the staircase, the sine and the timed control pattern into `build/stimuli/` |
| `meas/` | THD and merge-error measurements that signoff runs after their decks |
| `tests/` | tests of the measurements; `tests/cases/` holds their fixed inputs, `tests/faults/` the planted faults |
| `layout/` | `pga_low.tcl`, the Magic script of the drawn low-range PGA; `make layout` writes `build/layout/pga_low.gds` |
| `signoff/` | `nevrange.toml` (the channel, kind models) and `pga_low.toml` (the drawn block, kind analog), the locked limits they include, and `pending` |
| `doc/` | design review table, design failures, the offset table that `make offsets` writes with `offsets.py`, and the layout picture that `make plots` draws with `plot_layout.py` |

Netlists of the leaf cells are generated by `make netlists` into `build/cells/`,
and the layout by `make layout`; neither is committed, nor is any extraction.
