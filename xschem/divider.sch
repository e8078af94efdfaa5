v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CSA W=34.4 L=34.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=lCSAt lab=tp}
C {lab_pin.sym} 0 -270 0 0 {name=lCSAb lab=ga}
T {2.4 pf, about 81 % of the tank swing at the gate with code 0} 40 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=CSB W=34.4 L=34.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=lCSBt lab=tn}
C {lab_pin.sym} 400 -270 0 0 {name=lCSBb lab=gb}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=RA W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 0 {name=lRAp lab=vgpa}
C {lab_pin.sym} 0 -70 0 0 {name=lRAm lab=ga}
C {lab_pin.sym} -20 -100 0 0 {name=lRAx lab=vss}
T {6 k bias feed; at 20 k the pa gates self-biased slowly enough to squeg at fast_cold} 40 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -100 0 0 {name=RB W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -130 0 0 {name=lRBp lab=vgpa}
C {lab_pin.sym} 400 -70 0 0 {name=lRBm lab=gb}
C {lab_pin.sym} 380 -100 0 0 {name=lRBx lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CA0 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=lCA0t lab=ga}
C {lab_pin.sym} 0 130 0 0 {name=lCA0b lab=na0}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=TA0 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=lTA0d lab=na0}
C {lab_pin.sym} -20 220 0 0 {name=lTA0g lab=div0}
C {lab_pin.sym} 20 250 0 1 {name=lTA0s lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=lTA0b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CA1 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=lCA1t lab=ga}
C {lab_pin.sym} 200 130 0 0 {name=lCA1b lab=na1}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=TA1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=lTA1d lab=na1}
C {lab_pin.sym} 180 220 0 0 {name=lTA1g lab=div1}
C {lab_pin.sym} 220 250 0 1 {name=lTA1s lab=vss}
C {lab_pin.sym} 220 220 0 1 {name=lTA1b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=CA2 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=lCA2t lab=ga}
C {lab_pin.sym} 400 130 0 0 {name=lCA2b lab=na2}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=TA2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=lTA2d lab=na2}
C {lab_pin.sym} 380 220 0 0 {name=lTA2g lab=div2}
C {lab_pin.sym} 420 250 0 1 {name=lTA2s lab=vss}
C {lab_pin.sym} 420 220 0 1 {name=lTA2b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=CB0 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=lCB0t lab=gb}
C {lab_pin.sym} 600 130 0 0 {name=lCB0b lab=nb0}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=TB0 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=lTB0d lab=nb0}
C {lab_pin.sym} 580 220 0 0 {name=lTB0g lab=div0}
C {lab_pin.sym} 620 250 0 1 {name=lTB0s lab=vss}
C {lab_pin.sym} 620 220 0 1 {name=lTB0b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=CB1 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=lCB1t lab=gb}
C {lab_pin.sym} 800 130 0 0 {name=lCB1b lab=nb1}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=TB1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=lTB1d lab=nb1}
C {lab_pin.sym} 780 220 0 0 {name=lTB1g lab=div1}
C {lab_pin.sym} 820 250 0 1 {name=lTB1s lab=vss}
C {lab_pin.sym} 820 220 0 1 {name=lTB1b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=CB2 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=lCB2t lab=gb}
C {lab_pin.sym} 1000 130 0 0 {name=lCB2b lab=nb2}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=TB2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=lTB2d lab=nb2}
C {lab_pin.sym} 980 220 0 0 {name=lTB2g lab=div2}
C {lab_pin.sym} 1020 250 0 1 {name=lTB2s lab=vss}
C {lab_pin.sym} 1020 220 0 1 {name=lTB2b lab=vss}
T {binary shunt, 0.1 0.2 0.4 pf; each switch is 30 ohm or less against the cap} 0 300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=tn}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=ga}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=gb}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=vgpa}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=div0}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=div1}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=div2}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=vss}
