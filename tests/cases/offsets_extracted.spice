* pga_low
.subckt pga_low ain vcm out fb sum ibias vdd vss
X0 net_11 net_4 vss sky130_fd_pr__res_high_po_5p73 l=70
.ends pga_low
* opamp
.subckt opamp inp inn out ibias vdd vss
.ends
* rnet_high
.subckt rnet_high ain sum fb vss
.ends
