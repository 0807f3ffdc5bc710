nevrange model parameters from the networks, op-amps and switches
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* the op-amps' differential input is about 100 uV at full output, so the
* solver's tolerances are tightened well below it
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

vdd vdd 0 {vdd}
vcm vcm 0 2.5

* networks, each sum held at vcm through an ammeter
vin in 0 dc 2.5
vfb fb 0 dc 2.5 ac 1
vsum_high sum_high vcm 0
vsum_low sum_low vcm 0
xnet_high in sum_high fb 0 rnet_high
xnet_low in sum_low fb 0 rnet_low

* op-amps as followers whose inverting input sits v(sweep) above the output,
* each loaded by its own network's feedback string to vcm
xbias ib_high ib_low ib_f1 ib_f2 vdd 0 bias_gen
vsweep sweep 0 dc 0 ac 1
xamp_high vcm inn_high out_high ib_high vdd 0 opamp
esweep_high inn_high out_high sweep 0 1
xload_high vcm vcm out_high 0 rnet_high
xamp_low vcm inn_low out_low ib_low vdd 0 opamp
esweep_low inn_low out_low sweep 0 1
xload_low vcm vcm out_low 0 rnet_low

* followers at vcm
xf1 vcm out_f1 out_f1 ib_f1 vdd 0 opamp
xf2 vcm out_f2 out_f2 ib_f2 vdd 0 opamp

* switches closed, 10 mV across each at vcm
von on 0 {vdd}
voff off 0 0
vsw1_in sw1_in 0 2.5
vsw1_hold sw1_hold 0 2.49
vsw1_guard sw1_guard 0 2.5
xsw1 sw1_in sw1_hold sw1_guard on off vdd 0 hold_switch
vsw2_a sw2_a 0 2.5
vsw2_b sw2_b 0 2.49
xsw2 sw2_a sw2_b on off vdd 0 tgate_wide

.control
set num_threads=1

* input resistors, 0.2 V each way
dc vin 2.3 2.7 0.4
let r_in_high = 0.4 / (i(vsum_high)[1] - i(vsum_high)[0])
let r_in_low = 0.4 / (i(vsum_low)[1] - i(vsum_low)[0])
print r_in_high r_in_low

* feedback resistors over the low range's output span
dc vfb 1.3 3.7 2.4
let r_fb_high = 2.4 / (i(vsum_high)[1] - i(vsum_high)[0])
let r_fb_low = 2.4 / (i(vsum_low)[1] - i(vsum_low)[0])
print r_fb_high r_fb_low

* feedback capacitors from the current's quadrature part, and each op-amp's
* gain-bandwidth from its open-loop gain well above the dominant pole
ac lin 1 100k 100k
let c_fb_high = abs(imag(i(vsum_high))) / (2 * pi * 100e3)
let c_fb_low = abs(imag(i(vsum_low))) / (2 * pi * 100e3)
let gbw_high = 100e3 * abs(v(out_high) / v(inn_high))
let gbw_low = 100e3 * abs(v(out_low) / v(inn_low))
print c_fb_high c_fb_low gbw_high gbw_low

* switch resistances and follower offsets
op
let r_track = 0.01 / abs(i(vsw1_hold))
let r_drive = 0.01 / abs(i(vsw2_b))
let offset_f1 = v(out_f1) - 2.5
let offset_f2 = v(out_f2) - 2.5
print r_track r_drive offset_f1 offset_f2

* op-amp transfer, output against differential input, past both rails
dc vsweep -3.5 3.5 0.05
let out_high_rel = v(out_high) - 2.5
let in_high = 2.5 - v(inn_high)
let out_low_rel = v(out_low) - 2.5
let in_low = 2.5 - v(inn_low)
set wr_singlescale
set wr_vecnames
wrdata opamp_sweep.txt out_high_rel in_high out_low_rel in_low
.endc
.end
