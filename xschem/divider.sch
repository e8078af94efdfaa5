v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -160 0 1 {name=p1 lab=tp}
C {iopin.sym} -500 400 0 1 {name=p2 lab=tn}
C {iopin.sym} 800 0 0 0 {name=p3 lab=ga}
C {iopin.sym} 800 560 0 0 {name=p4 lab=gb}
C {ipin.sym} -500 -250 0 0 {name=p5 lab=vgpa}
C {ipin.sym} -500 900 0 0 {name=p6 lab=div0}
C {ipin.sym} -500 940 0 0 {name=p7 lab=div1}
C {ipin.sym} -500 980 0 0 {name=p8 lab=div2}
C {iopin.sym} -500 1040 0 1 {name=p9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -100 0 0 {name=CSA W=34.4 L=34.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -500 -160 -300 -160 {}
N -300 -160 -300 -130 {}
N -300 -70 -300 0 {}
C {sky130_fd_pr/res_high_po.sym} -100 -60 0 0 {name=RA W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
N -100 -30 -100 0 {}
N -120 -60 -160 -60 {}
C {gnd.sym} -160 -60 0 0 {name=l1 lab=vss global=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 60 0 0 {name=CA0 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 160 0 0 {name=TA0 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 100 30 100 0 {}
N 100 90 100 130 {}
C {lab_wire.sym} 100 110 0 0 {name=l2 lab=na0}
C {lab_pin.sym} 60 160 0 0 {name=l3 lab=div0}
N 100 160 210 160 {}
C {gnd.sym} 210 160 0 0 {name=l4 lab=vss global=false}
N 100 190 100 220 {}
C {gnd.sym} 100 220 0 0 {name=l5 lab=vss global=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 60 0 0 {name=CA1 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 160 0 0 {name=TA1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 360 30 360 0 {}
N 360 90 360 130 {}
C {lab_wire.sym} 360 110 0 0 {name=l6 lab=na1}
C {lab_pin.sym} 320 160 0 0 {name=l7 lab=div1}
N 360 160 470 160 {}
C {gnd.sym} 470 160 0 0 {name=l8 lab=vss global=false}
N 360 190 360 220 {}
C {gnd.sym} 360 220 0 0 {name=l9 lab=vss global=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 60 0 0 {name=CA2 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=TA2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 30 620 0 {}
N 620 90 620 130 {}
C {lab_wire.sym} 620 110 0 0 {name=l10 lab=na2}
C {lab_pin.sym} 580 160 0 0 {name=l11 lab=div2}
N 620 160 730 160 {}
C {gnd.sym} 730 160 0 0 {name=l12 lab=vss global=false}
N 620 190 620 220 {}
C {gnd.sym} 620 220 0 0 {name=l13 lab=vss global=false}
N -300 0 -100 0 {}
N -100 0 100 0 {}
N 100 0 360 0 {}
N 360 0 620 0 {}
N 620 0 800 0 {}
N -100 -90 -100 -250 {}
N -100 -250 -500 -250 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 460 0 0 {name=CSB W=34.4 L=34.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -500 400 -300 400 {}
N -300 400 -300 430 {}
N -300 490 -300 560 {}
C {sky130_fd_pr/res_high_po.sym} -100 500 0 0 {name=RB W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
N -100 530 -100 560 {}
N -120 500 -160 500 {}
C {gnd.sym} -160 500 0 0 {name=l14 lab=vss global=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 620 0 0 {name=CB0 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 720 0 0 {name=TB0 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 100 590 100 560 {}
N 100 650 100 690 {}
C {lab_wire.sym} 100 670 0 0 {name=l15 lab=nb0}
C {lab_pin.sym} 60 720 0 0 {name=l16 lab=div0}
N 100 720 210 720 {}
C {gnd.sym} 210 720 0 0 {name=l17 lab=vss global=false}
N 100 750 100 780 {}
C {gnd.sym} 100 780 0 0 {name=l18 lab=vss global=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 620 0 0 {name=CB1 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 720 0 0 {name=TB1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 360 590 360 560 {}
N 360 650 360 690 {}
C {lab_wire.sym} 360 670 0 0 {name=l19 lab=nb1}
C {lab_pin.sym} 320 720 0 0 {name=l20 lab=div1}
N 360 720 470 720 {}
C {gnd.sym} 470 720 0 0 {name=l21 lab=vss global=false}
N 360 750 360 780 {}
C {gnd.sym} 360 780 0 0 {name=l22 lab=vss global=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 620 0 0 {name=CB2 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=TB2 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 590 620 560 {}
N 620 650 620 690 {}
C {lab_wire.sym} 620 670 0 0 {name=l23 lab=nb2}
C {lab_pin.sym} 580 720 0 0 {name=l24 lab=div2}
N 620 720 730 720 {}
C {gnd.sym} 730 720 0 0 {name=l25 lab=vss global=false}
N 620 750 620 780 {}
C {gnd.sym} 620 780 0 0 {name=l26 lab=vss global=false}
N -300 560 -100 560 {}
N -100 560 100 560 {}
N 100 560 360 560 {}
N 360 560 620 560 {}
N 620 560 800 560 {}
N -100 470 -100 400 {}
C {lab_pin.sym} -100 400 0 0 {name=l27 lab=vgpa}
N -500 900 -440 900 {}
C {lab_pin.sym} -440 900 0 1 {name=l28 lab=div0}
N -500 940 -440 940 {}
C {lab_pin.sym} -440 940 0 1 {name=l29 lab=div1}
N -500 980 -440 980 {}
C {lab_pin.sym} -440 980 0 1 {name=l30 lab=div2}
N -500 1040 -440 1040 {}
C {gnd.sym} -440 1040 0 0 {name=l31 lab=vss global=false}
T {2.4 pf, about 81 % of the tank swing at the gate with code 0} -480 -215 0 0 0.2 0.2 {}
T {6 k bias feed; at 20 k the pa gates self-biased slowly enough to squeg at fast_cold} -60 -150 0 0 0.2 0.2 {}
T {binary shunt, 0.1 0.2 0.4 pf; each switch is 30 ohm or less against the cap} 80 270 0 0 0.2 0.2 {}
