nevrange thd against frequency, 1.9 V through the filter, hold engaged under merge_ctrl
* the run sets the source frequency as the parameter frequency
.param sampler_running=1
.include $ROOT/build/stimuli/thd_curve.spice
.include $ROOT/benches/channel.spice
.include $ROOT/benches/logic.spice
.include $ROOT/spice/pga_high.spice
.include $ROOT/spice/pga_low.spice
.include $ROOT/spice/sample_hold.spice
.include $ROOT/spice/nevrange.spice

.save v(vcm) v(clk) v(out_high) v(samp_high) v(drive)
.tran 95n {stop_time}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

run
wrdata thd_curve.txt v(vcm) v(clk) v(out_high) v(samp_high) v(drive)
.endc
.end
