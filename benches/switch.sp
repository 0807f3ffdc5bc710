switch block bench: SW2, SW1 and the level shifter

.param vcm=2.5

* supplies
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vvcm vcm 0 {vcm}

* SW2 closed, 10 mV across it at vcm
von2 on2_src 0 {vdd}
ron2 on2_src on2 1k
voff2 off2_src 0 0
roff2 off2_src on2_b 1k
va2 a2 0 {vcm}
vb2 b2 0 {vcm-0.01}
xsw2 a2 b2 on2 on2_b vdd 0 tgate_wide

* SW1 closed, 10 mV from in to hold at vcm
von1 on1_src 0 {vdd}
ron1 on1_src on1 1k
voff1 off1_src 0 0
roff1 off1_src on1_b 1k
vin1 in1 0 {vcm}
vhold1 hold1 0 {vcm-0.01}
vguard1 guard1 0 {vcm}
xsw1 in1 hold1 guard1 on1 on1_b vdd 0 hold_switch

* shifter driving the SW2 gates
vcontrol control_src 0 pwl(0 0 100n 0 102n {vdd_logic} 500n {vdd_logic} 502n 0)
rcontrol control_src control 1k
xshift control drive drive_b vdd_logic vdd 0 level_shifter
rload vcm load 10k
xload vcm load drive drive_b vdd 0 tgate_wide

* SW1 opening onto 20 pF
* the guard comes from a source at the held voltage here, where the channel drives it from F2
vtrack track_src 0 pwl(0 {vdd_logic} 5u {vdd_logic} 5.002u 0)
rtrack track_src track_logic 1k
xshift1 track_logic track track_b vdd_logic vdd 0 level_shifter
vf1 f1 0 {vcm}
rf1 f1 in 100
vguard guard 0 {vcm}
xsw1t in hold guard track track_b vdd 0 hold_switch
xhold hold vcm sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* power-up with vdd_logic absent
vdd_up vdd_up 0 pwl(0 0 100u {vdd})
vlogic_up vdd_logic_up 0 0
vcontrol_up control_up_src 0 0
rcontrol_up control_up_src control_up 1k
xshift_up control_up up up_b vdd_logic_up vdd_up 0 level_shifter
rload_up vcm load_up 10k
xload_up vcm load_up up up_b vdd_up 0 tgate_wide

.control
set num_threads=1

op
let ron_sw2_ohm = 0.01/abs(i(vb2))
let ron_sw1_ohm = 0.01/abs(i(vhold1))
print ron_sw2_ohm ron_sw1_ohm

save vdd vdd_logic control drive drive_b hold up up_b
tran 0.1n 110u 0 20n
let half_vdd = v(vdd)[0]/2
let half_logic = v(vdd_logic)[0]/2

* a failed meas keeps the value it had, so each starts from -1 and is checked
* meas results go to /dev/null so that only the figures print as name = value
let rise_out = -1
let rise_out_b = -1
let fall_out = -1
let fall_out_b = -1
meas tran rise_out trig v(control) val=$&half_logic rise=1 targ v(drive) val=$&half_vdd rise=1 > /dev/null
meas tran rise_out_b trig v(control) val=$&half_logic rise=1 targ v(drive_b) val=$&half_vdd fall=1 > /dev/null
meas tran fall_out trig v(control) val=$&half_logic fall=1 targ v(drive) val=$&half_vdd fall=1 > /dev/null
meas tran fall_out_b trig v(control) val=$&half_logic fall=1 targ v(drive_b) val=$&half_vdd rise=1 > /dev/null
let delays = vector(4)
let delays[0] = rise_out
let delays[1] = rise_out_b
let delays[2] = fall_out
let delays[3] = fall_out_b
if vecmin(delays) > 0
  let shift_delay_ns = vecmax(delays)*1e9
  print shift_delay_ns
else
  echo shift delay not measured
end

let hold_before = -1
let hold_after = -1
meas tran hold_before find v(hold) at=4.9u > /dev/null
meas tran hold_after find v(hold) at=6u > /dev/null
if hold_before > 0 & hold_after > 0
  let injection_mv = abs(hold_after - hold_before)*1e3
  print injection_mv
else
  echo injection not measured
end

let up_magnitude = abs(v(up))
let up_worst = -1
let up_b_worst = -1
meas tran up_worst max up_magnitude from=100u to=110u > /dev/null
meas tran up_b_worst min v(up_b) from=100u to=110u > /dev/null
if up_worst >= 0 & up_b_worst > 0
  let powerup_out_v = up_worst
  let powerup_out_b_v = up_b_worst
  print powerup_out_v powerup_out_b_v
else
  echo power-up state not measured
end
.endc

.end
