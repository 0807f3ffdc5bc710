v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1 L=0.5 W=100 nf=4 ad=21.75 as=14.5 pd=151.74 ps=101.16 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=on}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {SW2 under 100 Ohm at vcm at ss corners, four 25 um fingers for fewer extracted devices, sum on the inner stripes} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 160 0 0 {name=M2 L=0.5 W=100 nf=4 ad=21.75 as=14.5 pd=151.74 ps=101.16 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l5 lab=b}
C {lab_pin.sym} 180 160 0 0 {name=l6 lab=on_b}
C {lab_pin.sym} 220 190 0 1 {name=l7 lab=a}
C {lab_pin.sym} 220 160 0 1 {name=l8 lab=vdd}
T {SW2: same width and fingers} 240 150 0 0 0.2 0.2 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=a}
C {iopin.sym} 0 40 0 0 {name=p2 lab=b}
C {iopin.sym} 0 80 0 0 {name=p3 lab=on}
C {iopin.sym} 0 120 0 0 {name=p4 lab=on_b}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vss}
