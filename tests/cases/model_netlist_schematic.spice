* The cells of bench model
* pga_low
.subckt pga_low ain vcm out fb sum ibias vdd vss
xamp vcm sum out ibias vdd vss opamp
xnet ain sum fb vss rnet_low
.ends pga_low
* opamp
.subckt opamp inp inn out ibias vdd vss
.ends
* rnet_low
.subckt rnet_low ain sum fb vss
XRIN1 rin_1 ain vss sky130_fd_pr__res_high_po_5p73 L=70 mult=1 m=1
.ends
