nevrange loop stability of the four feedback amplifiers
* each loop is broken by a series voltage probe and a shunt current probe at
* its feedback node, and two ac runs per loop give the loop gain by
* middlebrook's method
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vvcm vcm_ideal 0 2.5
rvcm vcm_ideal vcm 10
vsrc src_ideal 0 2.5
rsrc src_ideal src 50
rfilter src ain 1k
cfilter ain 0 1n
vtrack track_src 0 0
vdrive drive_src 0 0
vpreset preset_src 0 0
rtrack track_src track 1k
rdrive drive_src drive 1k
rpreset preset_src preset 1k

* the channel as in nevrange, with the four probes
xbias ib_high ib_low ib_f1 ib_f2 vdd 0 bias_gen
xhigh ain vcm out_high fb_high sum_high ib_high vdd 0 pga_high
xlow ain vcm out_low fb_low sum_low ib_low vdd 0 pga_low
xhold sum_low vcm track drive preset ib_f1 ib_f2 vdd_logic vdd 0 f1_out fb_f1 guard fb_f2 sample_hold
vprobe_high fb_high out_high dc 0 ac 1
iprobe_high 0 fb_high dc 0 ac 0
vprobe_low fb_low out_low dc 0 ac 0
iprobe_low 0 fb_low dc 0 ac 0
vprobe_f1 fb_f1 f1_out dc 0 ac 0
iprobe_f1 0 fb_f1 dc 0 ac 0
vprobe_f2 fb_f2 guard dc 0 ac 0
iprobe_f2 0 fb_f2 dc 0 ac 0

* the open hold node has no dc path of its own, so 1 Gohm pins it near vcm
* at the operating point and is invisible above a few hertz
rhold_dc xhold.hold vcm 1g

* samplers tracking, the heavier load
xsample_high out_high samp_high vdd 0 vdd 0 sampler
xsample_low out_low samp_low vdd 0 vdd 0 sampler
.include $ROOT/benches/sampler.spice

.include $ROOT/spice/pga_high.spice
.include $ROOT/spice/pga_low.spice
.include $ROOT/spice/sample_hold.spice

.control
set num_threads=1
op
let logic_level = v(vdd_logic)
set logic_v = "$&logic_level"

* runs ac1 to ac8, voltage then current injection, one loop at a time
ac dec 20 100 1g
alter vprobe_high ac = 0
alter iprobe_high ac = 1
ac dec 20 100 1g
alter iprobe_high ac = 0

alter vprobe_low ac = 1
ac dec 20 100 1g
alter vprobe_low ac = 0
alter iprobe_low ac = 1
ac dec 20 100 1g
alter iprobe_low ac = 0

* f1 tracks onto the hold capacitor
alter vtrack dc = $logic_v
alter vprobe_f1 ac = 1
ac dec 20 100 1g
alter vprobe_f1 ac = 0
alter iprobe_f1 ac = 1
ac dec 20 100 1g
alter iprobe_f1 ac = 0
alter vtrack dc = 0

* f2 drives sum_low while the low range is saturated
alter vsrc dc = 3.58
alter vdrive dc = $logic_v
alter vprobe_f2 ac = 1
ac dec 20 100 1g
alter vprobe_f2 ac = 0
alter iprobe_f2 ac = 1
ac dec 20 100 1g

* loop gain from both injections
let loop_high = -1 / (1 - 1 / (2 * (ac1.i(vprobe_high) * ac2.v(fb_high) - ac1.v(fb_high) * ac2.i(vprobe_high)) + ac1.v(fb_high) + ac2.i(vprobe_high)))
let loop_high_db = db(loop_high)
let loop_high_phase = 180 / pi * cph(loop_high)
meas ac ugf_high when loop_high_db=0 fall=1 > /dev/null
meas ac phase_high find loop_high_phase at=ugf_high > /dev/null
let pm_high = 180 + phase_high
let ugf_high_mhz = ugf_high / 1e6
echo "pm_high_deg = $&pm_high"
echo "ugf_high_mhz = $&ugf_high_mhz"

let loop_low = -1 / (1 - 1 / (2 * (ac3.i(vprobe_low) * ac4.v(fb_low) - ac3.v(fb_low) * ac4.i(vprobe_low)) + ac3.v(fb_low) + ac4.i(vprobe_low)))
let loop_low_db = db(loop_low)
let loop_low_phase = 180 / pi * cph(loop_low)
meas ac ugf_low when loop_low_db=0 fall=1 > /dev/null
meas ac phase_low find loop_low_phase at=ugf_low > /dev/null
let pm_low = 180 + phase_low
let ugf_low_mhz = ugf_low / 1e6
echo "pm_low_deg = $&pm_low"
echo "ugf_low_mhz = $&ugf_low_mhz"

let loop_f1 = -1 / (1 - 1 / (2 * (ac5.i(vprobe_f1) * ac6.v(fb_f1) - ac5.v(fb_f1) * ac6.i(vprobe_f1)) + ac5.v(fb_f1) + ac6.i(vprobe_f1)))
let loop_f1_db = db(loop_f1)
let loop_f1_phase = 180 / pi * cph(loop_f1)
meas ac ugf_f1 when loop_f1_db=0 fall=1 > /dev/null
meas ac phase_f1 find loop_f1_phase at=ugf_f1 > /dev/null
let pm_f1 = 180 + phase_f1
let ugf_f1_mhz = ugf_f1 / 1e6
echo "pm_f1_deg = $&pm_f1"
echo "ugf_f1_mhz = $&ugf_f1_mhz"

let loop_f2 = -1 / (1 - 1 / (2 * (ac7.i(vprobe_f2) * ac8.v(fb_f2) - ac7.v(fb_f2) * ac8.i(vprobe_f2)) + ac7.v(fb_f2) + ac8.i(vprobe_f2)))
let loop_f2_db = db(loop_f2)
let loop_f2_phase = 180 / pi * cph(loop_f2)
meas ac ugf_f2 when loop_f2_db=0 fall=1 > /dev/null
meas ac phase_f2 find loop_f2_phase at=ugf_f2 > /dev/null
let pm_f2 = 180 + phase_f2
let ugf_f2_mhz = ugf_f2 / 1e6
echo "pm_f2_deg = $&pm_f2"
echo "ugf_f2_mhz = $&ugf_f2_mhz"
let pm_min = pm_high
if pm_low < pm_min
  let pm_min = pm_low
end
if pm_f1 < pm_min
  let pm_min = pm_f1
end
if pm_f2 < pm_min
  let pm_min = pm_f2
end
echo "pm_min_deg = $&pm_min"
.endc
.end
