v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=tn}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=bank0}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=bank1}
C {ipin.sym} -400 -160 0 0 {name=p5 lab=bank2}
C {ipin.sym} -400 -150 0 0 {name=p8 lab=bank3}
C {iopin.sym} -400 -140 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
T {bit 0} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=Cp0 model=cap_mim_m3_1 W=10.2 L=10.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=tp}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=plate_p0}
T {0.21 pf, 0.11 pf differential step, 1.3 % in frequency} 30 -308 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -300 0 0 {name=Cn0 model=cap_mim_m3_1 W=10.2 L=10.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 -330 0 1 {name=l3 lab=tn}
C {lab_pin.sym} 450 -270 0 1 {name=l4 lab=plate_n0}
T {0.21 pf, 0.11 pf differential step, 1.3 % in frequency} 480 -308 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=Msw0 L=0.15 W=40 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l5 lab=plate_p0}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=bank0}
C {lab_pin.sym} 220 -70 0 1 {name=l7 lab=plate_n0}
C {lab_pin.sym} 220 -100 0 1 {name=l8 lab=vss}
T {23 ohm on, q above 50 with the lsb caps} 330 -108 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=Rp0 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 90 0 1 {name=l9 lab=plate_p0}
C {lab_pin.sym} 0 150 0 1 {name=l10 lab=bias0}
C {lab_pin.sym} -20 120 0 0 {name=l11 lab=vss}
T {22k, an off plate costs under 1 % of rp} 30 112 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 450 120 0 0 {name=Rn0 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 90 0 1 {name=l12 lab=plate_n0}
C {lab_pin.sym} 450 150 0 1 {name=l13 lab=bias0}
C {lab_pin.sym} 430 120 0 0 {name=l14 lab=vss}
T {22k, an off plate costs under 1 % of rp} 480 112 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=Mup0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 180 320 0 0 {name=l16 lab=bank0}
C {lab_pin.sym} 220 350 0 1 {name=l17 lab=bias0}
C {lab_pin.sym} 220 320 0 1 {name=l18 lab=vdd}
T {plates to vdd when off} 330 312 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=Mdn0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l19 lab=bias0}
C {lab_pin.sym} 180 480 0 0 {name=l20 lab=bank0}
C {lab_pin.sym} 220 510 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 220 480 0 1 {name=l22 lab=vss}
T {plates to ground when on} 330 472 0 0 0.3 0.3 {}
T {bit 1} 900 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=Cp1 model=cap_mim_m3_1 W=10.2 L=10.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 1 {name=l23 lab=tp}
C {lab_pin.sym} 900 -270 0 1 {name=l24 lab=plate_p1}
T {two lsb units} 930 -308 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 -300 0 0 {name=Cn1 model=cap_mim_m3_1 W=10.2 L=10.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 1350 -330 0 1 {name=l25 lab=tn}
C {lab_pin.sym} 1350 -270 0 1 {name=l26 lab=plate_n1}
T {two lsb units} 1380 -308 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=Msw1 L=0.15 W=40 nf=10 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l27 lab=plate_p1}
C {lab_pin.sym} 1080 -100 0 0 {name=l28 lab=bank1}
C {lab_pin.sym} 1120 -70 0 1 {name=l29 lab=plate_n1}
C {lab_pin.sym} 1120 -100 0 1 {name=l30 lab=vss}
T {two lsb switches} 1230 -108 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 900 120 0 0 {name=Rp1 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 90 0 1 {name=l31 lab=plate_p1}
C {lab_pin.sym} 900 150 0 1 {name=l32 lab=bias1}
C {lab_pin.sym} 880 120 0 0 {name=l33 lab=vss}
T {22k, an off plate costs under 1 % of rp} 930 112 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1350 120 0 0 {name=Rn1 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1350 90 0 1 {name=l34 lab=plate_n1}
C {lab_pin.sym} 1350 150 0 1 {name=l35 lab=bias1}
C {lab_pin.sym} 1330 120 0 0 {name=l36 lab=vss}
T {22k, an off plate costs under 1 % of rp} 1380 112 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 320 0 0 {name=Mup1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 290 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1080 320 0 0 {name=l38 lab=bank1}
C {lab_pin.sym} 1120 350 0 1 {name=l39 lab=bias1}
C {lab_pin.sym} 1120 320 0 1 {name=l40 lab=vdd}
T {plates to vdd when off} 1230 312 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 480 0 0 {name=Mdn1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 450 0 1 {name=l41 lab=bias1}
C {lab_pin.sym} 1080 480 0 0 {name=l42 lab=bank1}
C {lab_pin.sym} 1120 510 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1120 480 0 1 {name=l44 lab=vss}
T {plates to ground when on} 1230 472 0 0 0.3 0.3 {}
T {bit 2} 1800 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -300 0 0 {name=Cp2 model=cap_mim_m3_1 W=10.2 L=10.2 MF=4 spiceprefix=X}
C {lab_pin.sym} 1800 -330 0 1 {name=l45 lab=tp}
C {lab_pin.sym} 1800 -270 0 1 {name=l46 lab=plate_p2}
T {four lsb units} 1830 -308 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 -300 0 0 {name=Cn2 model=cap_mim_m3_1 W=10.2 L=10.2 MF=4 spiceprefix=X}
C {lab_pin.sym} 2250 -330 0 1 {name=l47 lab=tn}
C {lab_pin.sym} 2250 -270 0 1 {name=l48 lab=plate_n2}
T {four lsb units} 2280 -308 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=Msw2 L=0.15 W=40 nf=10 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l49 lab=plate_p2}
C {lab_pin.sym} 1980 -100 0 0 {name=l50 lab=bank2}
C {lab_pin.sym} 2020 -70 0 1 {name=l51 lab=plate_n2}
C {lab_pin.sym} 2020 -100 0 1 {name=l52 lab=vss}
T {four lsb switches} 2130 -108 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1800 120 0 0 {name=Rp2 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 90 0 1 {name=l53 lab=plate_p2}
C {lab_pin.sym} 1800 150 0 1 {name=l54 lab=bias2}
C {lab_pin.sym} 1780 120 0 0 {name=l55 lab=vss}
T {22k, an off plate costs under 1 % of rp} 1830 112 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2250 120 0 0 {name=Rn2 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2250 90 0 1 {name=l56 lab=plate_n2}
C {lab_pin.sym} 2250 150 0 1 {name=l57 lab=bias2}
C {lab_pin.sym} 2230 120 0 0 {name=l58 lab=vss}
T {22k, an off plate costs under 1 % of rp} 2280 112 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 320 0 0 {name=Mup2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1980 320 0 0 {name=l60 lab=bank2}
C {lab_pin.sym} 2020 350 0 1 {name=l61 lab=bias2}
C {lab_pin.sym} 2020 320 0 1 {name=l62 lab=vdd}
T {plates to vdd when off} 2130 312 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=Mdn2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 450 0 1 {name=l63 lab=bias2}
C {lab_pin.sym} 1980 480 0 0 {name=l64 lab=bank2}
C {lab_pin.sym} 2020 510 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2020 480 0 1 {name=l66 lab=vss}
T {plates to ground when on} 2130 472 0 0 0.3 0.3 {}
T {bit 3} 2700 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -300 0 0 {name=Cp3 model=cap_mim_m3_1 W=10.2 L=10.2 MF=8 spiceprefix=X}
C {lab_pin.sym} 2700 -330 0 1 {name=l71 lab=tp}
C {lab_pin.sym} 2700 -270 0 1 {name=l72 lab=plate_p3}
T {eight lsb units} 2730 -308 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3150 -300 0 0 {name=Cn3 model=cap_mim_m3_1 W=10.2 L=10.2 MF=8 spiceprefix=X}
C {lab_pin.sym} 3150 -330 0 1 {name=l73 lab=tn}
C {lab_pin.sym} 3150 -270 0 1 {name=l74 lab=plate_n3}
T {eight lsb units} 3180 -308 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -100 0 0 {name=Msw3 L=0.15 W=40 nf=10 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -130 0 1 {name=l75 lab=plate_p3}
C {lab_pin.sym} 2880 -100 0 0 {name=l76 lab=bank3}
C {lab_pin.sym} 2920 -70 0 1 {name=l77 lab=plate_n3}
C {lab_pin.sym} 2920 -100 0 1 {name=l78 lab=vss}
T {eight lsb switches} 3030 -108 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2700 120 0 0 {name=Rp3 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 90 0 1 {name=l79 lab=plate_p3}
C {lab_pin.sym} 2700 150 0 1 {name=l80 lab=bias3}
C {lab_pin.sym} 2680 120 0 0 {name=l81 lab=vss}
T {22k, an off plate costs under 1 % of rp} 2730 112 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3150 120 0 0 {name=Rn3 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3150 90 0 1 {name=l82 lab=plate_n3}
C {lab_pin.sym} 3150 150 0 1 {name=l83 lab=bias3}
C {lab_pin.sym} 3130 120 0 0 {name=l84 lab=vss}
T {22k, an off plate costs under 1 % of rp} 3180 112 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 320 0 0 {name=Mup3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 290 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2880 320 0 0 {name=l86 lab=bank3}
C {lab_pin.sym} 2920 350 0 1 {name=l87 lab=bias3}
C {lab_pin.sym} 2920 320 0 1 {name=l88 lab=vdd}
T {plates to vdd when off} 3030 312 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 480 0 0 {name=Mdn3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 450 0 1 {name=l89 lab=bias3}
C {lab_pin.sym} 2880 480 0 0 {name=l90 lab=bank3}
C {lab_pin.sym} 2920 510 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2920 480 0 1 {name=l92 lab=vss}
T {plates to ground when on} 3030 472 0 0 0.3 0.3 {}
T {fixed} 3700 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -300 0 0 {name=Cfix1 model=cap_mim_m3_1 W=19.4 L=19.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3700 -330 0 1 {name=l67 lab=tp}
C {lab_pin.sym} 3700 -270 0 1 {name=l68 lab=tn}
T {0.76 pf, sized with the extracted tank rails: top code near 2.55 ghz at slow_cold} 3730 -308 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 -300 0 0 {name=Cfix2 model=cap_mim_m3_1 W=19.4 L=19.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 -330 0 1 {name=l69 lab=tn}
C {lab_pin.sym} 4000 -270 0 1 {name=l70 lab=tp}
T {mirror of cfix1, one bottom plate a side} 4030 -308 0 0 0.3 0.3 {}
