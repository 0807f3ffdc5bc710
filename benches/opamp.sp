opamp and bias generator block bench

.param cbreak=1 rclose=1e12 rac=1m rsw=1k cload=10p rload=32k iload=0 tstep=1u tramp=1

* supplies
vdd vdd 0 {vdd}
vcm vcm 0 2.5

* bias generator and its four op-amps
xbias ib_high_src ib_low ib_f1 ib_f2_src vdd 0 bias_gen
vib_high ib_high_src ib_high 0
vib_f2 ib_f2_src ib_f2 0

* op-amp on ib_high
* the loop is broken from out to nin by 1 MH and driven at AC through 1 F from vac, so the
* DC operating point is that of a follower. rclose, rac and cbreak turn it into a plain follower.
vdd_dut vdd vdd_dut 0
xdut pin nin out ib_high vdd_dut 0 opamp
vpin pin 0 dc 2.5 ac 0 pwl(0 2.5 {tstep} 2.5 {tstep+1n} 2.1 {tstep+2u} 2.1 {tstep+2.001u} 2.9
+ {tstep+4u} 2.9 {tstep+4.001u} 2.1 {tstep+6u} 2.1 {tstep+6.001u} 2.5)
lbreak out nin 1e6
rclose out nin {rclose}
cbig nin nac {cbreak}
rac nac vac {rac}
vac vac 0 dc 0 ac 1
rswitch out outl {rsw}
cl outl 0 {cload}
rl out vcm {rload}

* the low PGA and F1 op-amps as loads of the bias generator
xlow vcm outlow outlow ib_low vdd 0 opamp
cllow outlow 0 10p
xf1 vcm outf1 outf1 ib_f1 vdd 0 opamp
clf1 outf1 0 20p

* op-amp on ib_f2 as a follower with a swept load current
vdd_f2 vdd vdd_f2 0
xf2 vcm outf2 outf2 ib_f2 vdd_f2 0 opamp
clf2 outf2 0 10p
iload outf2 0 dc {iload}

* start-up from a supply ramp, a circuit of its own
* tramp holds this circuit at zero supply until the start-up run
vddr vddr 0 pwl(0 0 {tramp} 0 {tramp+100u} {vdd})
vcmr vcmr 0 pwl(0 0 {tramp} 0 {tramp+100u} 2.5)
xbiasr ibr_high_src ibr_low ibr_f1 ibr_f2 vddr 0 bias_gen
vibr_high ibr_high_src ibr_high 0
xr1 vcmr or1 or1 ibr_high vddr 0 opamp
xr2 vcmr or2 or2 ibr_low vddr 0 opamp
xr3 vcmr or3 or3 ibr_f1 vddr 0 opamp
xr4 vcmr or4 or4 ibr_f2 vddr 0 opamp
cr1 or1 0 10p
cr2 or2 0 10p
cr3 or3 0 20p
cr4 or4 0 10p

.control
set num_threads=1

* operating point
op
let ib_high_ua = i(vib_high)*1e6
let ib_f2_ua = i(vib_f2)*1e6
if ib_high_ua > 0
  echo "ib_high_ua = $&ib_high_ua"
end
if ib_f2_ua > 0
  echo "ib_f2_ua = $&ib_f2_ua"
end

* open-loop gain with the high PGA load
ac dec 20 1 1g
let tdb = db(v(out)/v(nin))
let a0_db = -1
let gain_5k = -1
meas ac a0_db find tdb at=1 > /dev/null
meas ac gain_5k find tdb at=5k > /dev/null
if a0_db > 0
  echo "a0_db = $&a0_db"
end
if gain_5k > 0
  let gbw_mhz = 10^(gain_5k/20)*5e3/1e6
  echo "gbw_mhz = $&gbw_mhz"
end

* follower, 10 pF through 1 kOhm
alterparam rload=1e12
reset
ac dec 40 1k 1g
let tdb = db(v(out)/v(nin))
let tdeg = 180 + 180/pi*cph(-v(out)/v(nin))
let pm_follower10p_deg = -1
meas ac pm_follower10p_deg find tdeg when tdb=0 > /dev/null
if pm_follower10p_deg > 0
  echo "pm_follower10p_deg = $&pm_follower10p_deg"
end

* follower, 20 pF
alterparam rsw=1m
alterparam cload=20p
reset
ac dec 40 1k 1g
let tdb = db(v(out)/v(nin))
let tdeg = 180 + 180/pi*cph(-v(out)/v(nin))
let pm_follower20p_deg = -1
meas ac pm_follower20p_deg find tdeg when tdb=0 > /dev/null
if pm_follower20p_deg > 0
  echo "pm_follower20p_deg = $&pm_follower20p_deg"
end

* closed follower on 20 pF: slew, offset and idle current
* the 1 F break capacitor is shrunk here, as its conductance at a 1 ns step stalls the solver
alterparam rclose=1
alterparam rac=1e12
alterparam cbreak=1f
reset
tran 2n 9u
let voffset = abs(v(out) - v(pin))
let offset = -1
let idd_dut = -1
let idd_f2 = -1
let ib_high_tran = -1
let ib_f2_tran = -1
let t20_up = -1
let t80_up = -1
let t20_down = -1
let t80_down = -1
meas tran offset avg voffset from=0.5u to=1u > /dev/null
meas tran idd_dut avg i(vdd_dut) from=0.5u to=1u > /dev/null
meas tran idd_f2 avg i(vdd_f2) from=0.5u to=1u > /dev/null
meas tran ib_high_tran avg i(vib_high) from=0.5u to=1u > /dev/null
meas tran ib_f2_tran avg i(vib_f2) from=0.5u to=1u > /dev/null
meas tran t20_up when v(out)=2.26 rise=1 from=3u to=5u > /dev/null
meas tran t80_up when v(out)=2.74 rise=1 from=3u to=5u > /dev/null
meas tran t20_down when v(out)=2.74 fall=1 from=5u to=7u > /dev/null
meas tran t80_down when v(out)=2.26 fall=1 from=5u to=7u > /dev/null
if t80_up > t20_up
  if t20_up > 0
    let slew_up_vus = 0.48/(t80_up - t20_up)/1e6
    echo "slew_up_vus = $&slew_up_vus"
  end
end
if t80_down > t20_down
  if t20_down > 0
    let slew_down_vus = 0.48/(t80_down - t20_down)/1e6
    echo "slew_down_vus = $&slew_down_vus"
  end
end
if offset > 0
  let offset_uv = offset*1e6
  echo "offset_uv = $&offset_uv"
end
if idd_dut > 0
  let idd_pga_ua = (idd_dut + ib_high_tran)*1e6
  echo "idd_pga_ua = $&idd_pga_ua"
end
if idd_f2 > 0
  let idd_f2_ua = (idd_f2 + ib_f2_tran)*1e6
  echo "idd_f2_ua = $&idd_f2_ua"
end

* input noise of the closed follower, gain one below 100 kHz
noise v(out) vpin dec 20 10 100k
let noise_uv = inoise_total*1e6
if noise_uv > 0
  echo "noise_uv = $&noise_uv"
end

* drive of the F2 op-amp: load current that moves its output by 20 mV
dc iload 0 600u 1u
let within = abs(v(outf2) - v(outf2)[0]) lt 0.02
let reached = mean(within)*length(within)
if reached < length(within)
  let f2_source_ua = reached
  echo "f2_source_ua = $&f2_source_ua"
end

* start-up after a 100 us supply ramp, ib_high within 2 % of its final value
* a bias already settled when the ramp ends reads 0
alterparam tramp=0
alterparam tstep=1
reset
tran 0.1u 300u
let ibr = i(vibr_high)
let ibr_final = ibr[length(ibr)-1]
let ibr_error = abs(ibr/ibr_final - 1) - 0.02
let t_settled = -1
meas tran t_settled when ibr_error=0 fall=last > /dev/null
if t_settled > 0
  let startup_us = (t_settled - 100u)*1e6
  if startup_us < 0
    let startup_us = 0
  end
  echo "startup_us = $&startup_us"
end
.endc

.end
