nevrange thd, 1.9 V 5 kHz through the filter, with and without the hold, under merge_ctrl
.param sampler_running=1
.include $ROOT/build/stimuli/thd.spice
.include $ROOT/benches/channel.spice
.include $ROOT/benches/logic.spice
.include $ROOT/spice/pga_high.spice
.include $ROOT/spice/pga_low.spice
.include $ROOT/spice/sample_hold.spice
.include $ROOT/spice/nevrange.spice

* a second channel on the same source, with the logic's switch controls gated
* off in the bench. it runs beside the first because a d_cosim simulation
* cannot be restarted within one ngspice run
vvcm_nohold vcm_ideal_nohold 0 2.5
rvcm_nohold vcm_ideal_nohold vcm_nohold 10
rsrc_nohold src_ideal src_nohold 50
rfilter_nohold src_nohold ain_nohold 1k
cfilter_nohold ain_nohold 0 1n
aswitch_gated [dtrack dpreset ddrive] [track_gated preset_gated drive_gated] switch_gated
.model switch_gated dac_bridge(out_low=0 out_high=0 t_rise=2n t_fall=2n)
rtrack_nohold track_gated track_nohold 1k
rdrive_nohold drive_gated drive_nohold 1k
rpreset_nohold preset_gated preset_nohold 1k
xnohold ain_nohold vcm_nohold out_high_nohold out_low_nohold track_nohold drive_nohold preset_nohold vdd vdd_logic 0 nevrange
xsample_high_nohold out_high_nohold samp_high_nohold clk clk_b vdd 0 sampler
xsample_low_nohold out_low_nohold samp_low_nohold clk clk_b vdd 0 sampler

.save v(ain) v(vcm) v(clk) v(out_high) v(samp_high) v(drive) v(xdut.sum_low)
.save v(ain_nohold) v(vcm_nohold) v(out_high_nohold) v(samp_high_nohold) v(drive_nohold) v(xnohold.sum_low)
.tran 20n {stop_time}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

run
let sum_low = v(xdut.sum_low)
wrdata thd_hold.txt v(ain) v(vcm) v(clk) v(out_high) v(samp_high) v(drive) sum_low
let sum_low_nohold = v(xnohold.sum_low)
wrdata thd_nohold.txt v(ain_nohold) v(vcm_nohold) v(clk) v(out_high_nohold) v(samp_high_nohold) v(drive_nohold) sum_low_nohold
.endc
.end
