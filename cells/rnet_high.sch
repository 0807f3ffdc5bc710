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
T {R_IN_H: 10 units of 4.04k, 70 um long, 400 um2 each for matching} -10 50 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 400 30 0 0 {name=l_RIN5_m lab=rin_5}
C {lab_pin.sym} 380 0 0 0 {name=l_RIN5_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 0 0 0 {name=RIN6 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l_RIN6_p lab=rin_5}
C {lab_pin.sym} 500 30 0 0 {name=l_RIN6_m lab=rin_6}
C {lab_pin.sym} 480 0 0 0 {name=l_RIN6_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 0 0 0 {name=RIN7 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l_RIN7_p lab=rin_6}
C {lab_pin.sym} 600 30 0 0 {name=l_RIN7_m lab=rin_7}
C {lab_pin.sym} 580 0 0 0 {name=l_RIN7_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 0 0 0 {name=RIN8 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=l_RIN8_p lab=rin_7}
C {lab_pin.sym} 700 30 0 0 {name=l_RIN8_m lab=rin_8}
C {lab_pin.sym} 680 0 0 0 {name=l_RIN8_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 0 0 0 {name=RIN9 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l_RIN9_p lab=rin_8}
C {lab_pin.sym} 800 30 0 0 {name=l_RIN9_m lab=rin_9}
C {lab_pin.sym} 780 0 0 0 {name=l_RIN9_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 0 0 0 {name=RIN10 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l_RIN10_p lab=rin_9}
C {lab_pin.sym} 900 30 0 0 {name=l_RIN10_m lab=sum}
C {lab_pin.sym} 880 0 0 0 {name=l_RIN10_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 200 0 0 {name=RFB1 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l_RFB1_p lab=sum}
C {lab_pin.sym} 0 230 0 0 {name=l_RFB1_m lab=rfb_1}
C {lab_pin.sym} -20 200 0 0 {name=l_RFB1_b lab=vss}
T {R_FB_H: 8 units, gain 0.8 from the unit ratio} -10 250 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 700 230 0 0 {name=l_RFB8_m lab=fb}
C {lab_pin.sym} 680 200 0 0 {name=l_RFB8_b lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 200 0 0 {name=RDUM1 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l_RDUM1_p lab=vss}
C {lab_pin.sym} 800 230 0 0 {name=l_RDUM1_m lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l_RDUM1_b lab=vss}
T {dummy units at the row ends, shorted} 790 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 200 0 0 {name=RDUM2 L=70 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 0 0 {name=l_RDUM2_p lab=vss}
C {lab_pin.sym} 900 230 0 0 {name=l_RDUM2_m lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l_RDUM2_b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CFB1 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l_CFB1_t lab=sum}
C {lab_pin.sym} 1200 230 0 0 {name=l_CFB1_b lab=fb}
T {C_FB_H: 16 cap units, 4 times C_FB_L, so both ranges share one time constant. W and L follow cap_side in layout/pga_high.tcl} 1220 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=CFB2 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l_CFB2_t lab=sum}
C {lab_pin.sym} 1300 230 0 0 {name=l_CFB2_b lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=CFB3 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l_CFB3_t lab=sum}
C {lab_pin.sym} 1400 230 0 0 {name=l_CFB3_b lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=CFB4 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l_CFB4_t lab=sum}
C {lab_pin.sym} 1500 230 0 0 {name=l_CFB4_b lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=CFB5 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l_CFB5_t lab=sum}
C {lab_pin.sym} 1600 230 0 0 {name=l_CFB5_b lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 200 0 0 {name=CFB6 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l_CFB6_t lab=sum}
C {lab_pin.sym} 1700 230 0 0 {name=l_CFB6_b lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=CFB7 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l_CFB7_t lab=sum}
C {lab_pin.sym} 1800 230 0 0 {name=l_CFB7_b lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 200 0 0 {name=CFB8 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 170 0 0 {name=l_CFB8_t lab=sum}
C {lab_pin.sym} 1900 230 0 0 {name=l_CFB8_b lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=CFB9 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l_CFB9_t lab=sum}
C {lab_pin.sym} 2000 230 0 0 {name=l_CFB9_b lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=CFB10 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l_CFB10_t lab=sum}
C {lab_pin.sym} 2100 230 0 0 {name=l_CFB10_b lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 200 0 0 {name=CFB11 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 170 0 0 {name=l_CFB11_t lab=sum}
C {lab_pin.sym} 2200 230 0 0 {name=l_CFB11_b lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 200 0 0 {name=CFB12 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 170 0 0 {name=l_CFB12_t lab=sum}
C {lab_pin.sym} 2300 230 0 0 {name=l_CFB12_b lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 200 0 0 {name=CFB13 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 170 0 0 {name=l_CFB13_t lab=sum}
C {lab_pin.sym} 2400 230 0 0 {name=l_CFB13_b lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 200 0 0 {name=CFB14 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 170 0 0 {name=l_CFB14_t lab=sum}
C {lab_pin.sym} 2500 230 0 0 {name=l_CFB14_b lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 200 0 0 {name=CFB15 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 170 0 0 {name=l_CFB15_t lab=sum}
C {lab_pin.sym} 2600 230 0 0 {name=l_CFB15_b lab=fb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 200 0 0 {name=CFB16 model=cap_mim_m3_1 W=28.5 L=28.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 170 0 0 {name=l_CFB16_t lab=sum}
C {lab_pin.sym} 2700 230 0 0 {name=l_CFB16_b lab=fb}
