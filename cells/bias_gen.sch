v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MN1 L=2 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=nb}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {core diode, weak inversion at 10 uA} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MN2 L=2 W=160 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=ns}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {4x MN1, sets dVgs across R} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 0 0 0 {name=R1 L=55 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l9 lab=ns}
C {lab_pin.sym} 1000 30 0 0 {name=l10 lab=nr}
C {lab_pin.sym} 980 0 0 0 {name=l11 lab=vss}
T {core resistor unit, 3.2 kOhm} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 0 0 0 {name=R2 L=55 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l12 lab=nr}
C {lab_pin.sym} 1400 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=vss}
T {core resistor unit, 3.2 kOhm} 1440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=MP1 L=4 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 1820 30 0 1 {name=l17 lab=nb}
C {lab_pin.sym} 1820 0 0 1 {name=l18 lab=vdd}
T {core mirror, L=4 keeps clear of the pfet substrate-current bin} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=MP2 L=4 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l20 lab=pb}
C {lab_pin.sym} 2220 30 0 1 {name=l21 lab=pb}
C {lab_pin.sym} 2220 0 0 1 {name=l22 lab=vdd}
T {core diode, equal to MP1} 2240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 300 0 0 {name=MO1 L=4 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 180 300 0 0 {name=l24 lab=pb}
C {lab_pin.sym} 220 330 0 1 {name=l25 lab=ib_high}
C {lab_pin.sym} 220 300 0 1 {name=l26 lab=vdd}
T {10 uA to the high PGA} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 300 0 0 {name=MO2 L=4 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l28 lab=pb}
C {lab_pin.sym} 620 330 0 1 {name=l29 lab=ib_low}
C {lab_pin.sym} 620 300 0 1 {name=l30 lab=vdd}
T {10 uA to the low PGA} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 300 0 0 {name=MO3 L=4 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l32 lab=pb}
C {lab_pin.sym} 1020 330 0 1 {name=l33 lab=ib_f1}
C {lab_pin.sym} 1020 300 0 1 {name=l34 lab=vdd}
T {10 uA to F1} 1040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 300 0 0 {name=MO4 L=4 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1380 300 0 0 {name=l36 lab=pb}
C {lab_pin.sym} 1420 330 0 1 {name=l37 lab=ib_f2}
C {lab_pin.sym} 1420 300 0 1 {name=l38 lab=vdd}
T {15 uA to F2: 177 uA output source at ss_cold} 1440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 300 0 0 {name=MS1 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1820 330 0 1 {name=l41 lab=s1}
C {lab_pin.sym} 1820 300 0 1 {name=l42 lab=vdd}
T {start-up pull-up, weak} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 300 0 0 {name=MS2 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l43 lab=s1}
C {lab_pin.sym} 2180 300 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 2220 330 0 1 {name=l45 lab=s2}
C {lab_pin.sym} 2220 300 0 1 {name=l46 lab=vdd}
T {start-up pull-up, weak} 2240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 600 0 0 {name=MS3 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l47 lab=s2}
C {lab_pin.sym} 180 600 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 220 630 0 1 {name=l49 lab=st}
C {lab_pin.sym} 220 600 0 1 {name=l50 lab=vdd}
T {start-up pull-up, weak: 1.6 uA at tt} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=MS4 L=2 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l51 lab=st}
C {lab_pin.sym} 580 600 0 0 {name=l52 lab=nb}
C {lab_pin.sym} 620 630 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l54 lab=vss}
T {copy of MN1, pulls st low once running} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 600 0 0 {name=MS5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l55 lab=pb}
C {lab_pin.sym} 980 600 0 0 {name=l56 lab=st}
C {lab_pin.sym} 1020 630 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l58 lab=vss}
T {start-up kick, off while running} 1040 640 0 0 0.2 0.2 {}
T {MP1, MP2 and MO1 to MO4 are drawn in one row of equal 10 um fingers, so that MO4's 30 um matches the 20 um devices} 1400 600 0 0 0.2 0.2 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=ib_high}
C {iopin.sym} 0 40 0 0 {name=p2 lab=ib_low}
C {iopin.sym} 0 80 0 0 {name=p3 lab=ib_f1}
C {iopin.sym} 0 120 0 0 {name=p4 lab=ib_f2}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vss}
