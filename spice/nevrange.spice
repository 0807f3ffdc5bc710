* nevrange dual-range merged input channel

.subckt nevrange ain vcm out_high out_low track drive preset vdd vdd_logic vss
xbias ib_high ib_low ib_f1 ib_f2 vdd vss bias_gen

xhigh ain vcm out_high out_high sum_high ib_high vdd vss pga_high
xlow ain vcm out_low out_low sum_low ib_low vdd vss pga_low
xhold sum_low vcm track drive preset ib_f1 ib_f2 vdd_logic vdd vss f1_out f1_out guard guard sample_hold

* wire loads of the top-level runs between the drawn blocks, whose own
* wiring comes from extraction
cain_wire ain vss 50f
cout_high_wire out_high vss 40f
cout_low_wire out_low vss 40f
csum_low_wire sum_low vss 20f
cf1_wire f1_out vss 10f
cguard_wire guard vss 10f
cib_high_wire ib_high vss 20f
cib_low_wire ib_low vss 20f
cib_f1_wire ib_f1 vss 20f
cib_f2_wire ib_f2 vss 20f
.ends nevrange
