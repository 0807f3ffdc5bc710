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

* hold capacitor, 12 units of 1.67 pF (20.0 pF), bottom plates on vcm so that
* the held virtual ground follows vcm
xhold1 hold vcm sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xhold2 hold vcm sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xhold3 hold vcm sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xhold4 hold vcm sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xhold5 hold vcm sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xhold6 hold vcm sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xhold7 hold vcm sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xhold8 hold vcm sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xhold9 hold vcm sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xhold10 hold vcm sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xhold11 hold vcm sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xhold12 hold vcm sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7

* drive path
xf2 hold f2_fb guard ib_f2 vdd vss opamp
xsw2 guard sum drive_hv drive_hv_b vdd vss tgate_wide

* guard capacitor, 4 units (6.7 pF) on vss
* sw2 can close onto a sum_low 1.4 V below the hold; without this charge guard
* dips far enough to forward-bias the hold pfet's drain into its well, and the
* hold loses about 0.6 pC (30 mV) at ss_hot
xguard1 guard vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xguard2 guard vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xguard3 guard vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xguard4 guard vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
.ends sample_hold
