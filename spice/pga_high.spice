* high-range pga, gain -0.8

.subckt pga_high ain vcm out fb sum ibias vdd vss
xamp vcm sum out ibias vdd vss opamp
xnet ain sum fb vss rnet_high

* op-amp output wire load, kept out of the opamp leaf because the drawn pga_low
* contains that leaf and lvs refuses ideal elements. The 5 fF once estimated on
* the inner node out1 is dropped, against about 0.5 pF of gate on that node
cout_wire out vss 10f
.ends pga_high
