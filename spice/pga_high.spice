* high-range pga, gain -0.8

.subckt pga_high ain vcm out fb sum ibias vdd vss
xamp vcm sum out ibias vdd vss opamp
xnet ain sum fb vss rnet_high
.ends pga_high
