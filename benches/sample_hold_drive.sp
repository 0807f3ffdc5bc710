sample_hold driving sum_low from its hold, both signs, drawn block

* supplies and common mode
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vvcm vcm_ideal 0 2.5
rvcm vcm_ideal vcm 10

* input through the external filter: 0.1 V inside the low range while f1
* tracks, then out to either end of the high range with the hold open
vsrc src_ideal 0 pwl(0 2.6 31u 2.6 31.1u 4.5 45u 4.5 45.1u 2.6 71u 2.6 71.1u 0.5 85u 0.5)
rsrc src_ideal src 50
rfilter src ain 1k
cfilter ain 0 1n

* controls: track for four conversions, drive from the strobe after the step
vtrack track_src 0 pwl(0 0 10u 0 10.002u {vdd_logic} 30u {vdd_logic} 30.002u 0
+ 50u 0 50.002u {vdd_logic} 70u {vdd_logic} 70.002u 0)
vdrive drive_src 0 pwl(0 0 35u 0 35.002u {vdd_logic} 45u {vdd_logic} 45.002u 0
+ 75u 0 75.002u {vdd_logic} 85u {vdd_logic})
vpreset preset_src 0 0
rtrack track_src track 1k
rdrive drive_src drive 1k
rpreset preset_src preset 1k

xdut sum vcm track drive preset ib_f1 ib_f2 vdd_logic vdd 0 f1_out f1_out guard guard sample_hold

* the low-range pga whose summing node is held, with its adc stand-in
xlow ain vcm out_low out_low sum ib_low vdd 0 pga_low
vclk clk_ideal 0 pulse({vdd} 0 2.5u 2n 2n 2.498u 5u)
vclk_b clk_b_ideal 0 pulse(0 {vdd} 2.5u 2n 2n 2.498u 5u)
rclk clk_ideal clk 1k
rclk_b clk_b_ideal clk_b 1k
xsample out_low held clk clk_b vdd 0 sampler

* bias from the channel's generator, the high range's share on its op-amp
xbias ib_high ib_low ib_f1 ib_f2 vdd 0 bias_gen
xhigh vcm out_high out_high ib_high vdd 0 opamp

.include $ROOT/spice/pga_low.spice
.include $ROOT/build/cells/rnet_low.spice
.include $ROOT/build/cells/bias_gen.spice
.include $ROOT/build/cells/opamp.spice
.include $ROOT/build/cells/tgate.spice
.include $ROOT/benches/sampler.spice

.save v(sum) v(guard) v(f1_out) v(track) v(drive) v(out_low)
.tran 10n 85u

.control
set num_threads=1
run

* sum as sw1 opens, and late in the driven conversion, for each sign
* a failed meas keeps its old value, so each starts from -1 and is checked
let before_pos = -1
let before_neg = -1
let driven_pos = -1
let driven_neg = -1
let guard_pos = -1
let guard_neg = -1
meas tran before_pos find v(sum) at=30u > /dev/null
meas tran driven_pos find v(sum) at=44.5u > /dev/null
meas tran guard_pos find v(guard) at=44.5u > /dev/null
meas tran before_neg find v(sum) at=70u > /dev/null
meas tran driven_neg find v(sum) at=84.5u > /dev/null
meas tran guard_neg find v(guard) at=84.5u > /dev/null
let levels = vector(6)
let levels[0] = before_pos
let levels[1] = driven_pos
let levels[2] = guard_pos
let levels[3] = before_neg
let levels[4] = driven_neg
let levels[5] = guard_neg
if vecmin(levels) > 0
  let error_pos = 1e3 * (driven_pos - before_pos)
  let error_neg = 1e3 * (driven_neg - before_neg)
  let switch_pos = 1e3 * (driven_pos - guard_pos)
  let switch_neg = 1e3 * (driven_neg - guard_neg)
  echo "error_mv = $&error_pos"
  echo "error_mv = $&error_neg"
  echo "switch_pos_mv = $&switch_pos"
  echo "switch_neg_mv = $&switch_neg"
else
  echo sum not measured
end
.endc
.end
