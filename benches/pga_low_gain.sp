pga_low dc gain from ain to out, drawn block, sampler load
vdd vdd 0 {vdd}
vvcm vcm_ideal 0 2.5
rvcm vcm_ideal vcm 10
vsrc src_ideal 0 2.5
rsrc src_ideal src 50
rfilter src ain 1k
cfilter ain 0 1n

xdut ain vcm out out sum ib_low vdd 0 pga_low

* bias from the channel's generator, its other outputs on their op-amps
xbias ib_high ib_low ib_f1 ib_f2 vdd 0 bias_gen
xhigh vcm out_high out_high ib_high vdd 0 opamp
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

* two points inside the low range, 0.2 V either side of vcm
dc vsrc 2.3 2.7 0.4
let gain = (v(out)[1] - v(out)[0]) / (v(ain)[1] - v(ain)[0])
let error_pct = 100 * (gain / -6.4 - 1)
echo "gain = $&gain"
echo "error_pct = $&error_pct"
.endc
.end
