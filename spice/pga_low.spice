* low-range pga, gain -6.4

.subckt pga_low ain vcm out fb sum ibias vdd vss
xamp vcm sum out ibias vdd vss opamp
xnet ain sum fb vss rnet_low
.ends pga_low
