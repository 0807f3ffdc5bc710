* The cells of bench model
* opamp
.subckt opamp inp inn out ibias vdd vss
.ends
