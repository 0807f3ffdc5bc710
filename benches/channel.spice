* channel fixture shared by the benches: supplies, filter, dut and samplers
* a deck defines src_ideal, track_src, drive_src, preset_src and sampler_running

vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vvcm vcm_ideal 0 2.5
rvcm vcm_ideal vcm 10

* external filter from a 50 ohm source
rsrc src_ideal src 50
rfilter src ain 1k
cfilter ain 0 1n

* controls through 1 kohm
rtrack track_src track 1k
rdrive drive_src drive 1k
rpreset preset_src preset 1k

xdut ain vcm out_high out_low track drive preset vdd vdd_logic 0 nevrange

* adc stand-in: tracks while clk is high, samples at its falling edge
* sampler_running = 0 leaves it tracking
vclk clk_ideal 0 pulse({vdd} {vdd*(1-sampler_running)} 2.5u 2n 2n 2.498u 5u)
vclk_b clk_b_ideal 0 pulse(0 {vdd*sampler_running} 2.5u 2n 2n 2.498u 5u)
rclk clk_ideal clk 1k
rclk_b clk_b_ideal clk_b 1k
xsample_high out_high samp_high clk clk_b vdd 0 sampler
xsample_low out_low samp_low clk clk_b vdd 0 sampler

.include $ROOT/benches/sampler.spice
