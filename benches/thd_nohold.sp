nevrange thd, 1.9 V 5 kHz through the filter, hold never engaged
.param sampler_running=1
.include $ROOT/build/stimuli/thd.spice
vtrack track_src 0 0
vdrive drive_src 0 0
vpreset preset_src 0 0
.include $ROOT/benches/channel.spice
.include $ROOT/spice/pga_high.spice
.include $ROOT/spice/pga_low.spice
.include $ROOT/spice/sample_hold.spice
.include $ROOT/spice/nevrange.spice

* the switch controls stay low, so no logic runs and the steps are limited by
* the sampler's edges and the solver alone
.save v(ain) v(vcm) v(clk) v(out_high) v(samp_high)
.tran 100n {stop_time}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

run
wrdata thd_nohold.txt v(ain) v(vcm) v(clk) v(out_high) v(samp_high)
.endc
.end
