* The cells of bench thd_curve
* bias_gen, extracted by Magic
.subckt bias_gen ib_high ib_low ib_f1 ib_f2 vdd vss
X0 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=46.545 ps=330.85999 w=10 l=4
X1 vdd pb ib_f1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=4
X2 st vss s2 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.0725 ps=0.79 w=0.5 l=20
.ends bias_gen

.subckt pga_high ain vcm out fb sum ibias vdd vss
X0 sum net_11_135_n37_08 vss sky130_fd_pr__res_high_po_5p73 l=70
X1 net_95_135_34_92 net_81_135_n37_08 vss sky130_fd_pr__res_high_po_5p73 l=70
X2 xamp_out1 vcm xamp_tail xamp_tail sky130_fd_pr__pfet_g5v0d10v5 ad=7.25 pd=50.29 as=7.25 ps=50.29 w=50 l=4
.ends pga_high

.subckt pga_low ain vcm out fb sum ibias vdd vss
X0 net_11_135_34_92 net_4_135_n37_08 vss sky130_fd_pr__res_high_po_5p73 l=70
X1 net_95_135_34_92 net_88_135_n37_08 vss sky130_fd_pr__res_high_po_5p73 l=70
X2 xamp_out1 vcm xamp_tail xamp_tail sky130_fd_pr__pfet_g5v0d10v5 ad=7.25 pd=50.29 as=7.25 ps=50.29 w=50 l=4
.ends pga_low

.subckt sample_hold sum vcm track drive preset ib_f1 ib_f2 vdd_logic vdd vss f1_out f1_fb guard f2_fb
X0 preset_hv xshift_preset_latch_b vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X1 xshift_track_in_b track vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X2 xf2_pbias xf2_pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=4
.ends sample_hold

.subckt tgate a b on on_b vdd vss
XM1 a on b vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XM2 a on_b b vdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1 m=1
.ends tgate

