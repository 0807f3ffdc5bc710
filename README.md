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

All figures come from one `signoff run signoff/nevrange.toml` (the `make test`
of `.ci/run`, on commit e9fa118), with every block simulated from its
schematic netlist with estimated wire loads; nothing is extracted yet. Worst
is over the four corners tt, ss_cold, ss_hot and ff_hot.

| row | limit | at tt | worst, corner | netlist | status |
|---|---|---|---|---|---|
| merge_typical: merge error, share of the active range's full scale | at most 0.5 % | 0.290 % | (tt only) | schematic | met |
| merge_corners | at most 0.5 % | 0.290 % | 0.405 %, ss_hot | schematic | met |
| merge_routing (the project's own row): settled samples inside the low range taken from the high range | 0 | 0 | 0 at every corner | schematic | met |
| thd_hold: high-range THD, 1.9 V 5 kHz, hold engaged | at most -80 dBc | -83.8 dBc | -82.4 dBc, ss_cold | schematic | met on the schematic; the extracted pga_low is pending |
| thd_hold_stretch | at most -90 dBc at tt | -83.8 dBc | | schematic | stretch, missed |
| gain_mismatch: \|mean\| + 3 sigma, 30 samples | within +-0.5 % | -0.218 % | -0.219 %, ff_hot | schematic | met |
| noise_low: 10 Hz to 100 kHz, referred to ain | at most 18 uV | 10.1 uV | 12.1 uV, ss_hot | schematic | met on the schematic; the extracted pga_low is pending |
| droop at 125 C | at most 5 mV/s | 0.076 mV/s | 0.114 mV/s, ff_hot | schematic | met |
| recovery, both signs, hold offset 0 and +-10 mV | at most 15 us | 7.6 us | 10.3 us, ss_hot | schematic | met |
| supply current | at most 1.7 mA at tt | 1.128 mA | (tt only) | schematic | met |
| stability: least phase margin of four loops | at least 45 deg | 74.9 deg | 70.1 deg, ff_hot | schematic | met |
| startup after a 100 us ramp | at most 50 us | 0 us | 0 us | schematic | met (bias within 1 % before the ramp ends) |
| dr_gain, dr_gain_stretch | at least 8 dB, 12 dB | | | model | pending: no model yet |
| model_agreement | at most 0.2 % | | | model | pending: no model yet |
| logic_bench, logic_reset | 0 | | | | pending: no logic yet |
| flow_slack_slow, flow_slack_fast, flow_violations | at least 0 ns, 0 | | | | pending: no logic yet |

Other figures of the same run at tt: THD without the hold -47.4 dBc; the
nonlinear part of `sum_low` while driving 4.8 mV peak to peak at the sample
instants; the hold 0.21 mV above `vcm` as SW2 first closes; op-amp currents
234 uA for each PGA and F1 and 358 uA for F2; phase margins 74.9 (high PGA),
80.6 (low PGA), 80.2 (F1) and 77.0 deg (F2). The planted fault `hold_tgate`
(a transmission gate on the hold node) was caught by the droop row.

The block benches `opamp` and `switch` are run by hand with `signoff sim`; no
row judges them. Every open item, with its reason, is in `signoff/pending`,
which `.ci/run` prints.

## Running it

The project needs the tools of the chip image: ngspice, xschem, the SKY130A kit
under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run that
ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on
`signoff/pending`. On a fresh machine:

```
make sim     # the merge bench at typical
make test    # measurement tests, then signoff run on every configuration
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
| `signoff/` | `nevrange.toml`, the locked limits it includes, and `pending` |
| `doc/` | design review table and design failures |

Netlists of the leaf cells are generated by `make netlists` into `build/cells/`
and are never committed.
