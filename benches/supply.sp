nevrange supply current, input at vcm, clocks running
.param sampler_running=1
vsrc src_ideal 0 2.5
vtrack track_src 0 0
vdrive drive_src 0 0
vpreset preset_src 0 0
.include $ROOT/benches/channel.spice
.include $ROOT/spice/pga_high.spice
.include $ROOT/spice/pga_low.spice
.include $ROOT/spice/sample_hold.spice
.include $ROOT/spice/nevrange.spice

.option savecurrents
.save i(vdd) @m.xdut.xhigh.xamp.xmb3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xhigh.xamp.xm5.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xhigh.xamp.xm7.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xhold.xf1.xmb3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xhold.xf1.xm5.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xhold.xf1.xm7.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xhold.xf2.xmb3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xhold.xf2.xm5.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xhold.xf2.xm7.msky130_fd_pr__pfet_g5v0d10v5[id]
.tran 20n 100u

.control
set num_threads=1
run
meas tran supply avg i(vdd) from=50u to=100u > /dev/null
let current_ma = -supply * 1e3
echo "current_ma = $&current_ma"

* op-amps that stay schematic, from the pfets on their vdd pins
* the extracted low pga renames its devices, so its op-amp is not probed here
let amp_high_current = @m.xdut.xhigh.xamp.xmb3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xhigh.xamp.xm5.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xhigh.xamp.xm7.msky130_fd_pr__pfet_g5v0d10v5[id]
meas tran amp_high avg amp_high_current from=50u to=100u > /dev/null
let amp_high_ua = abs(amp_high) * 1e6
echo "amp_high_ua = $&amp_high_ua"
let amp_f1_current = @m.xdut.xhold.xf1.xmb3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xhold.xf1.xm5.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xhold.xf1.xm7.msky130_fd_pr__pfet_g5v0d10v5[id]
meas tran amp_f1 avg amp_f1_current from=50u to=100u > /dev/null
let amp_f1_ua = abs(amp_f1) * 1e6
echo "amp_f1_ua = $&amp_f1_ua"
let amp_f2_current = @m.xdut.xhold.xf2.xmb3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xhold.xf2.xm5.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xhold.xf2.xm7.msky130_fd_pr__pfet_g5v0d10v5[id]
meas tran amp_f2 avg amp_f2_current from=50u to=100u > /dev/null
let amp_f2_ua = abs(amp_f2) * 1e6
echo "amp_f2_ua = $&amp_f2_ua"
.endc
.end
