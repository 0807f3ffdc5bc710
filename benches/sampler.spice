* adc stand-in: a 5 v transmission gate onto 10 pf of mim

.subckt sampler in held clk clk_b vdd vss
xswitch in held clk clk_b vdd vss tgate
xcap held vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
.ends sampler
