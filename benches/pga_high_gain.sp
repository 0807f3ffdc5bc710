pga_high dc gain and pole from ain to out, drawn block, sampler load
vdd vdd 0 {vdd}
vvcm vcm_ideal 0 2.5
rvcm vcm_ideal vcm 10
vsrc src_ideal 0 2.5 ac 1
rsrc src_ideal src 50
rfilter src ain 1k
cfilter ain 0 1n

xdut ain vcm out out sum ib_high vdd 0 pga_high

* bias from the channel's generator, its other outputs on their op-amps
xbias ib_high ib_low ib_f1 ib_f2 vdd 0 bias_gen
xlow vcm out_low out_low ib_low vdd 0 opamp
xf1 vcm out_f1 out_f1 ib_f1 vdd 0 opamp
xf2 vcm out_f2 out_f2 ib_f2 vdd 0 opamp

* adc stand-in tracking
xsample out held vdd 0 vdd 0 sampler

.include $ROOT/build/cells/bias_gen.spice
.include $ROOT/build/cells/opamp.spice
.include $ROOT/build/cells/tgate.spice
.include $ROOT/benches/sampler.spice

.control
set num_threads=1

* two points 1 v either side of vcm, half the high range
dc vsrc 1.5 3.5 2
let gain = (v(out)[1] - v(out)[0]) / (v(ain)[1] - v(ain)[0])
let error_pct = 100 * (gain / -0.8 - 1)
echo "gain = $&gain"
echo "error_pct = $&error_pct"

* pole of the closed loop, referred to ain so that the filter drops out
ac dec 100 1k 10meg
let ratio_db = db(v(out) / v(ain))
let target_db = ratio_db[0] - 3
meas ac pole_hz when ratio_db = target_db fall=1
let pole_khz = pole_hz / 1e3
echo "pole_khz = $&pole_khz"
.endc
.end
