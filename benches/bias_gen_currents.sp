bias_gen output currents into their op-amps, and start-up from a supply ramp
vdd vdd 0 pwl(0 0 100u {vdd})
vvcm vcm_ideal 0 pwl(0 0 100u 2.5)
rvcm vcm_ideal vcm 10

xdut ib_high ib_low ib_f1 ib_f2 vdd 0 bias_gen

* each output into the ibias pin of its op-amp, followers at vcm
vmeas_high ib_high bias_high 0
vmeas_low ib_low bias_low 0
vmeas_f1 ib_f1 bias_f1 0
vmeas_f2 ib_f2 bias_f2 0
xhigh vcm out_high out_high bias_high vdd 0 opamp
xlow vcm out_low out_low bias_low vdd 0 opamp
xf1 vcm out_f1 out_f1 bias_f1 vdd 0 opamp
xf2 vcm out_f2 out_f2 bias_f2 vdd 0 opamp

.include $ROOT/build/cells/bias_gen.spice
.include $ROOT/build/cells/opamp.spice

.save i(vmeas_high) i(vmeas_low) i(vmeas_f1) i(vmeas_f2)
.tran 0.1u 200u

.control
set num_threads=1
run

* currents at the end of the run, each against its value at typical
let ib_high = i(vmeas_high)
let ib_low = i(vmeas_low)
let ib_f1 = i(vmeas_f1)
let ib_f2 = i(vmeas_f2)
meas tran high_ua avg ib_high from=190u to=200u > /dev/null
meas tran low_ua avg ib_low from=190u to=200u > /dev/null
meas tran f1_ua avg ib_f1 from=190u to=200u > /dev/null
meas tran f2_ua avg ib_f2 from=190u to=200u > /dev/null
let high_ua = high_ua * 1e6
let low_ua = low_ua * 1e6
let f1_ua = f1_ua * 1e6
let f2_ua = f2_ua * 1e6
let ratio_high = high_ua / 10
let ratio_low = low_ua / 10
let ratio_f1 = f1_ua / 10
let ratio_f2 = f2_ua / 15
echo "high_ua = $&high_ua"
echo "low_ua = $&low_ua"
echo "f1_ua = $&f1_ua"
echo "f2_ua = $&f2_ua"
echo "ratio = $&ratio_high"
echo "ratio = $&ratio_low"
echo "ratio = $&ratio_f1"
echo "ratio = $&ratio_f2"

* start-up, every output within 1 % of its final current, counted from the end of the ramp
let final_high = ib_high[length(ib_high) - 1]
let final_low = ib_low[length(ib_low) - 1]
let final_f1 = ib_f1[length(ib_f1) - 1]
let final_f2 = ib_f2[length(ib_f2) - 1]
if final_high > 0 & final_low > 0 & final_f1 > 0 & final_f2 > 0
  let error_high = abs(ib_high / final_high - 1)
  let error_low = abs(ib_low / final_low - 1)
  let error_f1 = abs(ib_f1 / final_f1 - 1)
  let error_f2 = abs(ib_f2 / final_f2 - 1)
  let error_a = (error_high + error_low + abs(error_high - error_low)) / 2
  let error_b = (error_f1 + error_f2 + abs(error_f1 - error_f2)) / 2
  let error = (error_a + error_b + abs(error_a - error_b)) / 2
  meas tran settled when error=0.01 cross=last > /dev/null
  let startup_us = (settled - 100u) * 1e6
  if startup_us < 0
    let startup_us = 0
  end
  echo "startup_us = $&startup_us"
end
.endc
.end
