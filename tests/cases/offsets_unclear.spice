* opamp
.subckt opamp inp inn out ibias vdd vss
.ends
* rnet_high
.subckt rnet_high ain sum fb vss
.ends
