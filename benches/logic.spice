* merge_ctrl in icarus through d_cosim, fed by a 16-bit quantizer on each stand-in

* logic clock, kept digital: an analog clock puts two breakpoints on every edge
* and made the transient three times slower. ngspice stops at every digital
* event, at each input of d_cosim and again one output delay later, so the
* wrapper makes each edge of this 5 mhz tick a rising edge of the 10 mhz clock,
* and the output delay is one tick: every stop then falls on a tick edge
vclock_rate clock_rate 0 1
alogic_clk clock_rate dclk logic_clock
.model logic_clock d_osc(cntl_array=[0 2] freq_array=[5e6 5e6] duty_cycle=0.5 init_phase=180)
vlogic_rst logic_rst_n 0 pwl(0 0 500n 0 502n {vdd_logic})

* quantizers, read by the logic just under 1 us after each sampling edge
xquantize_high samp_high vcm clk qh15 qh14 qh13 qh12 qh11 qh10 qh9 qh8 qh7 qh6 qh5 qh4 qh3 qh2 qh1 qh0 quantizer
xquantize_low samp_low vcm clk ql15 ql14 ql13 ql12 ql11 ql10 ql9 ql8 ql7 ql6 ql5 ql4 ql3 ql2 ql1 ql0 quantizer

alogic_in [logic_rst_n clk] [drst_n dsampler] logic_level
.model logic_level adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2})
acode_in [qh15 qh14 qh13 qh12 qh11 qh10 qh9 qh8 qh7 qh6 qh5 qh4 qh3 qh2 qh1 qh0
+ ql15 ql14 ql13 ql12 ql11 ql10 ql9 ql8 ql7 ql6 ql5 ql4 ql3 ql2 ql1 ql0]
+ [dh15 dh14 dh13 dh12 dh11 dh10 dh9 dh8 dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0
+ dl15 dl14 dl13 dl12 dl11 dl10 dl9 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0] bit_level
.model bit_level adc_bridge(in_low=0.5 in_high=0.5)

acontrol [dclk drst_n dsampler dh15 dh14 dh13 dh12 dh11 dh10 dh9 dh8 dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0
+ dl15 dl14 dl13 dl12 dl11 dl10 dl9 dl8 dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0]
+ [dtrack dpreset ddrive] channel_logic
* the outputs leave 100 ns after the clock, longer than the 95 ns step limit of
* the decks, so that d_cosim never cuts a step short: a cut step could be retried
* from before a time that icarus had already passed, which the shim reports as an
* error. the later switch edges only make the first sample after a change stricter
.model channel_logic d_cosim delay=100n simulation="ivlng" sim_args=["$ROOT/build/cosim/channel_logic.vvp"]

* switch controls, through the fixture's 1 kohm
aswitch_out [dtrack dpreset ddrive] [track_src preset_src drive_src] switch_level
.model switch_level dac_bridge(out_low=0 out_high={vdd_logic} t_rise=2n t_fall=2n)

.include $ROOT/benches/quantizer.spice
