v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd_logic}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=in_b}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd_logic}
T {input inverter on vdd_logic: L=0.5 for low leakage when hot} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=M2 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l5 lab=in_b}
C {lab_pin.sym} 180 160 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 160 0 1 {name=l8 lab=vss}
T {input inverter: L=0.5 as M1} 240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 320 0 0 {name=M3 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l9 lab=latch_b}
C {lab_pin.sym} 180 320 0 0 {name=l10 lab=in}
C {lab_pin.sym} 220 350 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 320 0 1 {name=l12 lab=vss}
T {pull-down: beats M5 with 1.6 V on its gate at ss_cold, one finger for fewer extracted devices} 240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 480 0 0 {name=M4 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l13 lab=latch}
C {lab_pin.sym} 180 480 0 0 {name=l14 lab=in_b}
C {lab_pin.sym} 220 510 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 480 0 1 {name=l16 lab=vss}
T {pull-down: same as M3} 240 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 320 0 0 {name=M5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 480 320 0 0 {name=l18 lab=latch}
C {lab_pin.sym} 520 350 0 1 {name=l19 lab=latch_b}
C {lab_pin.sym} 520 320 0 1 {name=l20 lab=vdd}
T {weak load, L=1: M3 wins at 1.6 V} 540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 480 0 0 {name=M6 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 480 480 0 0 {name=l22 lab=latch_b}
C {lab_pin.sym} 520 510 0 1 {name=l23 lab=latch}
C {lab_pin.sym} 520 480 0 1 {name=l24 lab=vdd}
T {weak load: same as M5} 540 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 640 0 0 {name=M7 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 610 0 1 {name=l25 lab=latch}
C {lab_pin.sym} 480 640 0 0 {name=l26 lab=latch_b}
C {lab_pin.sym} 520 670 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 520 640 0 1 {name=l28 lab=vss}
T {no partner on latch_b: latch resolves low at power-up} 540 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 320 0 0 {name=M8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 780 320 0 0 {name=l30 lab=latch_b}
C {lab_pin.sym} 820 350 0 1 {name=l31 lab=out}
C {lab_pin.sym} 820 320 0 1 {name=l32 lab=vdd}
T {output inverter: SW2 gate edges under 1 ns, one finger as M3} 840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 480 0 0 {name=M9 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l33 lab=out}
C {lab_pin.sym} 780 480 0 0 {name=l34 lab=latch_b}
C {lab_pin.sym} 820 510 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 480 0 1 {name=l36 lab=vss}
T {output inverter: half the pfet} 840 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 320 0 0 {name=M10 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 290 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1080 320 0 0 {name=l38 lab=latch}
C {lab_pin.sym} 1120 350 0 1 {name=l39 lab=out_b}
C {lab_pin.sym} 1120 320 0 1 {name=l40 lab=vdd}
T {output inverter: same as M8} 1140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 480 0 0 {name=M11 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 450 0 1 {name=l41 lab=out_b}
C {lab_pin.sym} 1080 480 0 0 {name=l42 lab=latch}
C {lab_pin.sym} 1120 510 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1120 480 0 1 {name=l44 lab=vss}
T {output inverter: same as M9} 1140 470 0 0 0.2 0.2 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=in}
C {iopin.sym} 0 40 0 0 {name=p2 lab=out}
C {iopin.sym} 0 80 0 0 {name=p3 lab=out_b}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vdd_logic}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vss}
