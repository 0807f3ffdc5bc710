nevrange thd, 1.9 V 5 kHz through the filter, hold engaged under merge_ctrl
.param sampler_running=1
.include $ROOT/build/stimuli/thd.spice
.include $ROOT/benches/channel.spice
.include $ROOT/benches/logic.spice
.include $ROOT/spice/pga_high.spice
.include $ROOT/spice/pga_low.spice
.include $ROOT/spice/sample_hold.spice
.include $ROOT/spice/nevrange.spice

.save v(ain) v(vcm) v(clk) v(out_high) v(samp_high) v(drive) v(xdut.sum_low)
.tran 95n {stop_time}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

run
let sum_low = v(xdut.sum_low)
wrdata thd_hold.txt v(ain) v(vcm) v(clk) v(out_high) v(samp_high) v(drive) sum_low
.endc
.end
