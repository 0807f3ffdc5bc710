v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=track}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=middle}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {outer gate: well below the hold pfet in resistance} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 160 0 0 {name=M2 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l5 lab=middle}
C {lab_pin.sym} 180 160 0 0 {name=l6 lab=track_b}
C {lab_pin.sym} 220 190 0 1 {name=l7 lab=in}
C {lab_pin.sym} 220 160 0 1 {name=l8 lab=vdd}
T {outer gate: twice the nfet} 240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 320 0 0 {name=M3 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l9 lab=middle}
C {lab_pin.sym} 180 320 0 0 {name=l10 lab=track_b}
C {lab_pin.sym} 220 350 0 1 {name=l11 lab=guard}
C {lab_pin.sym} 220 320 0 1 {name=l12 lab=vss}
T {tie to guard while open: carries leakage only} 240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 480 0 0 {name=M4 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l13 lab=guard}
C {lab_pin.sym} 180 480 0 0 {name=l14 lab=track}
C {lab_pin.sym} 220 510 0 1 {name=l15 lab=middle}
C {lab_pin.sym} 220 480 0 1 {name=l16 lab=vdd}
T {tie to guard: pairs with M3} 240 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 640 0 0 {name=M5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 610 0 1 {name=l17 lab=middle}
C {lab_pin.sym} 180 640 0 0 {name=l18 lab=track_b}
C {lab_pin.sym} 220 670 0 1 {name=l19 lab=hold}
C {lab_pin.sym} 220 640 0 1 {name=l20 lab=guard}
T {only diffusion on hold: well on guard, small for low injection} 240 630 0 0 0.2 0.2 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=in}
C {iopin.sym} 0 40 0 0 {name=p2 lab=hold}
C {iopin.sym} 0 80 0 0 {name=p3 lab=guard}
C {iopin.sym} 0 120 0 0 {name=p4 lab=track}
C {iopin.sym} 0 160 0 0 {name=p5 lab=track_b}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vss}
