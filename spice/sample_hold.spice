* virtual-ground sample-and-hold on sum_low

* f1_fb and f2_fb are the followers' inverting inputs, joined to f1_out and guard
* one level up so that the stability bench can break each loop
.subckt sample_hold sum vcm track drive preset ib_f1 ib_f2 vdd_logic vdd vss f1_out f1_fb guard f2_fb

* gate drive
xshift_track track track_hv track_hv_b vdd_logic vdd vss level_shifter
xshift_drive drive drive_hv drive_hv_b vdd_logic vdd vss level_shifter
xshift_preset preset preset_hv preset_hv_b vdd_logic vdd vss level_shifter

* track path
* preset moves f1 onto vcm, so that a hold can be taken while sum_low is saturated
xin_sum sum f1_in preset_hv_b preset_hv vdd vss tgate
xin_vcm vcm f1_in preset_hv preset_hv_b vdd vss tgate
xf1 f1_in f1_fb f1_out ib_f1 vdd vss opamp
xsw1 f1_out hold guard track_hv track_hv_b vdd vss hold_switch

* 20 pF, bottom plate on vcm so that the held virtual ground follows vcm
xhold hold vcm sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* drive path
xf2 hold f2_fb guard ib_f2 vdd vss opamp
xsw2 guard sum drive_hv drive_hv_b vdd vss tgate_wide
csum_wire sum vss 20f

* follower output wire loads, kept out of the opamp leaf for lvs of pga_low
cf1_wire f1_out vss 10f
cguard_wire guard vss 10f
.ends sample_hold
