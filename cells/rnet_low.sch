v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=ain}
C {iopin.sym} -200 40 0 0 {name=p2 lab=sum}
C {iopin.sym} -200 80 0 0 {name=p3 lab=fb}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=RIN1 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l_RIN1_p lab=ain}
C {lab_pin.sym} 0 30 0 0 {name=l_RIN1_m lab=rin_1}
C {lab_pin.sym} -20 0 0 0 {name=l_RIN1_b lab=vss}
T {R_IN_L: 5 units of 4.04k, 20k sets 5.8 uV of the noise budget} -10 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 0 0 0 {name=RIN2 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=l_RIN2_p lab=rin_1}
C {lab_pin.sym} 100 30 0 0 {name=l_RIN2_m lab=rin_2}
C {lab_pin.sym} 80 0 0 0 {name=l_RIN2_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 0 0 0 {name=RIN3 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l_RIN3_p lab=rin_2}
C {lab_pin.sym} 200 30 0 0 {name=l_RIN3_m lab=rin_3}
C {lab_pin.sym} 180 0 0 0 {name=l_RIN3_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 0 0 0 {name=RIN4 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l_RIN4_p lab=rin_3}
C {lab_pin.sym} 300 30 0 0 {name=l_RIN4_m lab=rin_4}
C {lab_pin.sym} 280 0 0 0 {name=l_RIN4_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 0 0 0 {name=RIN5 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l_RIN5_p lab=rin_4}
C {lab_pin.sym} 400 30 0 0 {name=l_RIN5_m lab=sum}
C {lab_pin.sym} 380 0 0 0 {name=l_RIN5_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 200 0 0 {name=RFB1 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l_RFB1_p lab=sum}
C {lab_pin.sym} 0 230 0 0 {name=l_RFB1_m lab=rfb_1}
C {lab_pin.sym} -20 200 0 0 {name=l_RFB1_b lab=vss}
T {R_FB_L: 32 units, gain 6.4 from the unit ratio} -10 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 100 200 0 0 {name=RFB2 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 100 170 0 0 {name=l_RFB2_p lab=rfb_1}
C {lab_pin.sym} 100 230 0 0 {name=l_RFB2_m lab=rfb_2}
C {lab_pin.sym} 80 200 0 0 {name=l_RFB2_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 200 0 0 {name=RFB3 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l_RFB3_p lab=rfb_2}
C {lab_pin.sym} 200 230 0 0 {name=l_RFB3_m lab=rfb_3}
C {lab_pin.sym} 180 200 0 0 {name=l_RFB3_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 200 0 0 {name=RFB4 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 0 {name=l_RFB4_p lab=rfb_3}
C {lab_pin.sym} 300 230 0 0 {name=l_RFB4_m lab=rfb_4}
C {lab_pin.sym} 280 200 0 0 {name=l_RFB4_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 200 0 0 {name=RFB5 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l_RFB5_p lab=rfb_4}
C {lab_pin.sym} 400 230 0 0 {name=l_RFB5_m lab=rfb_5}
C {lab_pin.sym} 380 200 0 0 {name=l_RFB5_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 200 0 0 {name=RFB6 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 500 170 0 0 {name=l_RFB6_p lab=rfb_5}
C {lab_pin.sym} 500 230 0 0 {name=l_RFB6_m lab=rfb_6}
C {lab_pin.sym} 480 200 0 0 {name=l_RFB6_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 200 0 0 {name=RFB7 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l_RFB7_p lab=rfb_6}
C {lab_pin.sym} 600 230 0 0 {name=l_RFB7_m lab=rfb_7}
C {lab_pin.sym} 580 200 0 0 {name=l_RFB7_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 200 0 0 {name=RFB8 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 700 170 0 0 {name=l_RFB8_p lab=rfb_7}
C {lab_pin.sym} 700 230 0 0 {name=l_RFB8_m lab=rfb_8}
C {lab_pin.sym} 680 200 0 0 {name=l_RFB8_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 200 0 0 {name=RFB9 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l_RFB9_p lab=rfb_8}
C {lab_pin.sym} 800 230 0 0 {name=l_RFB9_m lab=rfb_9}
C {lab_pin.sym} 780 200 0 0 {name=l_RFB9_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 200 0 0 {name=RFB10 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 0 0 {name=l_RFB10_p lab=rfb_9}
C {lab_pin.sym} 900 230 0 0 {name=l_RFB10_m lab=rfb_10}
C {lab_pin.sym} 880 200 0 0 {name=l_RFB10_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 200 0 0 {name=RFB11 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 0 {name=l_RFB11_p lab=rfb_10}
C {lab_pin.sym} 1000 230 0 0 {name=l_RFB11_m lab=rfb_11}
C {lab_pin.sym} 980 200 0 0 {name=l_RFB11_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1100 200 0 0 {name=RFB12 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 170 0 0 {name=l_RFB12_p lab=rfb_11}
C {lab_pin.sym} 1100 230 0 0 {name=l_RFB12_m lab=rfb_12}
C {lab_pin.sym} 1080 200 0 0 {name=l_RFB12_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 200 0 0 {name=RFB13 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 0 {name=l_RFB13_p lab=rfb_12}
C {lab_pin.sym} 1200 230 0 0 {name=l_RFB13_m lab=rfb_13}
C {lab_pin.sym} 1180 200 0 0 {name=l_RFB13_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 200 0 0 {name=RFB14 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 170 0 0 {name=l_RFB14_p lab=rfb_13}
C {lab_pin.sym} 1300 230 0 0 {name=l_RFB14_m lab=rfb_14}
C {lab_pin.sym} 1280 200 0 0 {name=l_RFB14_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 200 0 0 {name=RFB15 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 0 {name=l_RFB15_p lab=rfb_14}
C {lab_pin.sym} 1400 230 0 0 {name=l_RFB15_m lab=rfb_15}
C {lab_pin.sym} 1380 200 0 0 {name=l_RFB15_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 200 0 0 {name=RFB16 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 170 0 0 {name=l_RFB16_p lab=rfb_15}
C {lab_pin.sym} 1500 230 0 0 {name=l_RFB16_m lab=rfb_16}
C {lab_pin.sym} 1480 200 0 0 {name=l_RFB16_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 200 0 0 {name=RFB17 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 0 {name=l_RFB17_p lab=rfb_16}
C {lab_pin.sym} 1600 230 0 0 {name=l_RFB17_m lab=rfb_17}
C {lab_pin.sym} 1580 200 0 0 {name=l_RFB17_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1700 200 0 0 {name=RFB18 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 170 0 0 {name=l_RFB18_p lab=rfb_17}
C {lab_pin.sym} 1700 230 0 0 {name=l_RFB18_m lab=rfb_18}
C {lab_pin.sym} 1680 200 0 0 {name=l_RFB18_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 200 0 0 {name=RFB19 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 170 0 0 {name=l_RFB19_p lab=rfb_18}
C {lab_pin.sym} 1800 230 0 0 {name=l_RFB19_m lab=rfb_19}
C {lab_pin.sym} 1780 200 0 0 {name=l_RFB19_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1900 200 0 0 {name=RFB20 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 170 0 0 {name=l_RFB20_p lab=rfb_19}
C {lab_pin.sym} 1900 230 0 0 {name=l_RFB20_m lab=rfb_20}
C {lab_pin.sym} 1880 200 0 0 {name=l_RFB20_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2000 200 0 0 {name=RFB21 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 0 {name=l_RFB21_p lab=rfb_20}
C {lab_pin.sym} 2000 230 0 0 {name=l_RFB21_m lab=rfb_21}
C {lab_pin.sym} 1980 200 0 0 {name=l_RFB21_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 200 0 0 {name=RFB22 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 170 0 0 {name=l_RFB22_p lab=rfb_21}
C {lab_pin.sym} 2100 230 0 0 {name=l_RFB22_m lab=rfb_22}
C {lab_pin.sym} 2080 200 0 0 {name=l_RFB22_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2200 200 0 0 {name=RFB23 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 170 0 0 {name=l_RFB23_p lab=rfb_22}
C {lab_pin.sym} 2200 230 0 0 {name=l_RFB23_m lab=rfb_23}
C {lab_pin.sym} 2180 200 0 0 {name=l_RFB23_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2300 200 0 0 {name=RFB24 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 170 0 0 {name=l_RFB24_p lab=rfb_23}
C {lab_pin.sym} 2300 230 0 0 {name=l_RFB24_m lab=rfb_24}
C {lab_pin.sym} 2280 200 0 0 {name=l_RFB24_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2400 200 0 0 {name=RFB25 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 170 0 0 {name=l_RFB25_p lab=rfb_24}
C {lab_pin.sym} 2400 230 0 0 {name=l_RFB25_m lab=rfb_25}
C {lab_pin.sym} 2380 200 0 0 {name=l_RFB25_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2500 200 0 0 {name=RFB26 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 170 0 0 {name=l_RFB26_p lab=rfb_25}
C {lab_pin.sym} 2500 230 0 0 {name=l_RFB26_m lab=rfb_26}
C {lab_pin.sym} 2480 200 0 0 {name=l_RFB26_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 200 0 0 {name=RFB27 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 170 0 0 {name=l_RFB27_p lab=rfb_26}
C {lab_pin.sym} 2600 230 0 0 {name=l_RFB27_m lab=rfb_27}
C {lab_pin.sym} 2580 200 0 0 {name=l_RFB27_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2700 200 0 0 {name=RFB28 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 170 0 0 {name=l_RFB28_p lab=rfb_27}
C {lab_pin.sym} 2700 230 0 0 {name=l_RFB28_m lab=rfb_28}
C {lab_pin.sym} 2680 200 0 0 {name=l_RFB28_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2800 200 0 0 {name=RFB29 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 170 0 0 {name=l_RFB29_p lab=rfb_28}
C {lab_pin.sym} 2800 230 0 0 {name=l_RFB29_m lab=rfb_29}
C {lab_pin.sym} 2780 200 0 0 {name=l_RFB29_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2900 200 0 0 {name=RFB30 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 170 0 0 {name=l_RFB30_p lab=rfb_29}
C {lab_pin.sym} 2900 230 0 0 {name=l_RFB30_m lab=rfb_30}
C {lab_pin.sym} 2880 200 0 0 {name=l_RFB30_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 200 0 0 {name=RFB31 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 170 0 0 {name=l_RFB31_p lab=rfb_30}
C {lab_pin.sym} 3000 230 0 0 {name=l_RFB31_m lab=rfb_31}
C {lab_pin.sym} 2980 200 0 0 {name=l_RFB31_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3100 200 0 0 {name=RFB32 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3100 170 0 0 {name=l_RFB32_p lab=rfb_31}
C {lab_pin.sym} 3100 230 0 0 {name=l_RFB32_m lab=fb}
C {lab_pin.sym} 3080 200 0 0 {name=l_RFB32_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 0 0 0 {name=RDUM1 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l_RDUM1_p lab=vss}
C {lab_pin.sym} 800 30 0 0 {name=l_RDUM1_m lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l_RDUM1_b lab=vss}
T {dummy units at the array ends, shorted} 790 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 0 0 0 {name=RDUM2 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l_RDUM2_p lab=vss}
C {lab_pin.sym} 900 30 0 0 {name=l_RDUM2_m lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l_RDUM2_b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 200 0 0 {name=CFB1 model=cap_mim_m3_1 W=27.82 L=27.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 170 0 0 {name=l_CFB1_t lab=sum}
C {lab_pin.sym} 3400 230 0 0 {name=l_CFB1_b lab=fb}
T {C_FB_L: 4 cap units of 27.82 um, bottom plate on fb. The unit is 4.7 % smaller in area than a C_FB_H unit, so the low pole meets the high one once the op-amp bandwidth term of the larger noise gain is counted. W and L follow cap_side in layout/pga_low.tcl} 3420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3550 200 0 0 {name=CFB2 model=cap_mim_m3_1 W=27.82 L=27.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 3550 170 0 0 {name=l_CFB2_t lab=sum}
C {lab_pin.sym} 3550 230 0 0 {name=l_CFB2_b lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 200 0 0 {name=CFB3 model=cap_mim_m3_1 W=27.82 L=27.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 3700 170 0 0 {name=l_CFB3_t lab=sum}
C {lab_pin.sym} 3700 230 0 0 {name=l_CFB3_b lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3850 200 0 0 {name=CFB4 model=cap_mim_m3_1 W=27.82 L=27.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 3850 170 0 0 {name=l_CFB4_t lab=sum}
C {lab_pin.sym} 3850 230 0 0 {name=l_CFB4_b lab=fb}
