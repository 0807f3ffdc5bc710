* The cells of bench model
* pga_low, extracted by Magic
.subckt pga_low ain vcm out fb sum ibias vdd vss
X0 net_11 net_4 vss sky130_fd_pr__res_high_po_5p73 l=70
X2 out xamp_pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=4
X18 sum fb sky130_fd_pr__cap_mim_m3_1 l=28.5 w=28.5
Cw9 fb sum 2.907e-13
.ends
* opamp
.subckt opamp inp inn out ibias vdd vss
.ends
* rnet_low
.subckt rnet_low ain sum fb vss
XRIN1 rin_1 ain vss sky130_fd_pr__res_high_po_5p73 L=70 mult=1 m=1
.ends
