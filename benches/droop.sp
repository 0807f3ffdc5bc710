nevrange hold-node droop from the net leakage at the dc operating point
.param sampler_running=1
* the hold node is forced to its held value, so the forcing current is the
* net leakage that the 20 pF hold capacitor would otherwise supply
.option gmin=1e-15 savecurrents
vsrc src_ideal 0 4.4
vtrack track_src 0 0
vdrive drive_src 0 {vdd_logic}
vpreset preset_src 0 0
.include $ROOT/benches/channel.spice
.include $ROOT/spice/pga_high.spice
.include $ROOT/spice/pga_low.spice
.include $ROOT/spice/sample_hold.spice
.include $ROOT/spice/nevrange.spice

vhold xdut.xhold.hold 0 2.5

.control
set num_threads=1

* input held at either end of the high range, sw2 driving
op
let leak = i(vhold)
let guard_mv = 1e3 * (v(xdut.guard) - 2.5)
set leak_pos = "$&leak"
set guard_pos = "$&guard_mv"

* currents of the devices on the hold node (f2's gate draws none in this kit's model)
show m.xdut.xhold.xsw1.xm5.msky130_fd_pr__pfet_g5v0d10v5 : id ibd ibs
show m.xdut.xhold.xf2.xm2.msky130_fd_pr__pfet_g5v0d10v5 : id ibd ibs
show c.xdut.xhold.xhold.c1 : i

alter vsrc dc = 0.6
op
let leak = i(vhold)
let guard_mv = 1e3 * (v(xdut.guard) - 2.5)
set leak_neg = "$&leak"
set guard_neg = "$&guard_mv"
show m.xdut.xhold.xsw1.xm5.msky130_fd_pr__pfet_g5v0d10v5 : id ibd ibs

let leak_pos_fa = 1e15 * $leak_pos
let leak_neg_fa = 1e15 * $leak_neg
let worst = abs(leak_pos_fa)
if abs(leak_neg_fa) > worst
  let worst = abs(leak_neg_fa)
end
let mv_per_s = 1e3 * worst * 1e-15 / 20.06e-12
echo "leak_pos_fa = $&leak_pos_fa"
echo "leak_neg_fa = $&leak_neg_fa"
echo "guard_pos_mv = $guard_pos"
echo "guard_neg_mv = $guard_neg"
echo "mv_per_s = $&mv_per_s"
.endc
.end
