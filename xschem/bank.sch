v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 100 0 1 {name=p1 lab=tp}
C {iopin.sym} 1600 100 0 0 {name=p2 lab=tn}
C {ipin.sym} -300 160 0 0 {name=p3 lab=bank0}
C {ipin.sym} -300 200 0 0 {name=p4 lab=bank1}
C {ipin.sym} -300 240 0 0 {name=p5 lab=bank2}
C {ipin.sym} -300 280 0 0 {name=p6 lab=bank3}
C {iopin.sym} -300 360 0 1 {name=p7 lab=vdd}
C {iopin.sym} -300 400 0 1 {name=p8 lab=vss}
T {bit 0} 20 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 240 0 0 {name=Cp0 model=cap_mim_m3_1 W=10.2 L=10.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 240 0 1 {name=Cn0 model=cap_mim_m3_1 W=10.2 L=10.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 630 330 0 0 {name=Msw0 L=0.15 W=40 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
N 0 210 100 210 {}
N 1300 210 1200 210 {}
N 100 270 100 300 {}
N 100 300 220 300 {}
N 220 300 650 300 {}
N 1200 270 1200 300 {}
N 1200 300 1080 300 {}
N 1080 300 1080 390 {}
N 650 360 650 390 {}
N 650 390 1080 390 {}
C {lab_wire.sym} 300 300 0 0 {name=l1 lab=plate_p0}
C {lab_wire.sym} 750 390 0 0 {name=l2 lab=plate_n0}
N 650 330 760 330 {}
C {gnd.sym} 760 330 0 0 {name=l3 lab=vss global=false}
C {sky130_fd_pr/res_high_po.sym} 220 480 0 0 {name=Rp0 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1080 480 0 1 {name=Rn0 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
N 220 300 220 450 {}
N 1080 390 1080 450 {}
N 200 480 170 480 {}
C {gnd.sym} 170 480 0 0 {name=l4 lab=vss global=false}
N 1100 480 1130 480 {}
C {gnd.sym} 1130 480 0 0 {name=l5 lab=vss global=false}
N 220 510 220 680 {}
N 220 680 810 680 {}
N 810 680 1080 680 {}
N 1080 680 1080 510 {}
C {lab_wire.sym} 550 680 0 0 {name=l6 lab=bias0}
C {sky130_fd_pr/pfet_01v8.sym} 630 480 0 0 {name=Mup0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 630 580 0 0 {name=Mdn0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {vdd.sym} 650 450 0 0 {name=l7 lab=vdd global=false}
N 650 480 760 480 {}
C {vdd.sym} 760 480 0 0 {name=l8 lab=vdd global=false}
N 650 610 650 640 {}
C {gnd.sym} 650 640 0 0 {name=l9 lab=vss global=false}
N 650 580 760 580 {}
C {gnd.sym} 760 580 0 0 {name=l10 lab=vss global=false}
N 650 510 650 530 {}
N 650 530 650 550 {}
N 650 530 810 530 {}
N 810 530 810 680 {}
N 610 330 570 330 {}
N 570 330 570 480 {}
N 570 480 570 580 {}
N 570 580 610 580 {}
N 570 480 610 480 {}
N 570 530 520 530 {}
C {lab_pin.sym} 520 530 0 0 {name=l11 lab=bank0}
T {0.21 pf, 0.11 pf differential step, 1.3 % in frequency} 130 170 0 0 0.2 0.2 {}
T {0.21 pf, 0.11 pf differential step, 1.3 % in frequency} 910 170 0 0 0.2 0.2 {}
T {23 ohm on, q above 50 with the lsb caps} 820 325 0 0 0.2 0.2 {}
T {22k, an off plate costs under 1 % of rp} 40 700 0 0 0.2 0.2 {}
T {22k, an off plate costs under 1 % of rp} 1060 700 0 0 0.2 0.2 {}
T {plates to vdd when off} 830 470 0 0 0.2 0.2 {}
T {plates to ground when on} 830 570 0 0 0.2 0.2 {}
T {bit 1} 20 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 860 0 0 {name=Cp1 model=cap_mim_m3_1 W=10.2 L=10.2 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 860 0 1 {name=Cn1 model=cap_mim_m3_1 W=10.2 L=10.2 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 630 950 0 0 {name=Msw1 L=0.15 W=40 nf=10 mult=2 model=nfet_01v8 spiceprefix=X}
N 0 830 100 830 {}
N 1300 830 1200 830 {}
N 100 890 100 920 {}
N 100 920 220 920 {}
N 220 920 650 920 {}
N 1200 890 1200 920 {}
N 1200 920 1080 920 {}
N 1080 920 1080 1010 {}
N 650 980 650 1010 {}
N 650 1010 1080 1010 {}
C {lab_wire.sym} 300 920 0 0 {name=l12 lab=plate_p1}
C {lab_wire.sym} 750 1010 0 0 {name=l13 lab=plate_n1}
N 650 950 760 950 {}
C {gnd.sym} 760 950 0 0 {name=l14 lab=vss global=false}
C {sky130_fd_pr/res_high_po.sym} 220 1100 0 0 {name=Rp1 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1080 1100 0 1 {name=Rn1 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
N 220 920 220 1070 {}
N 1080 1010 1080 1070 {}
N 200 1100 170 1100 {}
C {gnd.sym} 170 1100 0 0 {name=l15 lab=vss global=false}
N 1100 1100 1130 1100 {}
C {gnd.sym} 1130 1100 0 0 {name=l16 lab=vss global=false}
N 220 1130 220 1300 {}
N 220 1300 810 1300 {}
N 810 1300 1080 1300 {}
N 1080 1300 1080 1130 {}
C {lab_wire.sym} 550 1300 0 0 {name=l17 lab=bias1}
C {sky130_fd_pr/pfet_01v8.sym} 630 1100 0 0 {name=Mup1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 630 1200 0 0 {name=Mdn1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {vdd.sym} 650 1070 0 0 {name=l18 lab=vdd global=false}
N 650 1100 760 1100 {}
C {vdd.sym} 760 1100 0 0 {name=l19 lab=vdd global=false}
N 650 1230 650 1260 {}
C {gnd.sym} 650 1260 0 0 {name=l20 lab=vss global=false}
N 650 1200 760 1200 {}
C {gnd.sym} 760 1200 0 0 {name=l21 lab=vss global=false}
N 650 1130 650 1150 {}
N 650 1150 650 1170 {}
N 650 1150 810 1150 {}
N 810 1150 810 1300 {}
N 610 950 570 950 {}
N 570 950 570 1100 {}
N 570 1100 570 1200 {}
N 570 1200 610 1200 {}
N 570 1100 610 1100 {}
N 570 1150 520 1150 {}
C {lab_pin.sym} 520 1150 0 0 {name=l22 lab=bank1}
T {two lsb units} 130 790 0 0 0.2 0.2 {}
T {two lsb units} 1115 790 0 0 0.2 0.2 {}
T {two lsb switches} 820 945 0 0 0.2 0.2 {}
T {22k, an off plate costs under 1 % of rp} 40 1320 0 0 0.2 0.2 {}
T {22k, an off plate costs under 1 % of rp} 1060 1320 0 0 0.2 0.2 {}
T {plates to vdd when off} 830 1090 0 0 0.2 0.2 {}
T {plates to ground when on} 830 1190 0 0 0.2 0.2 {}
T {bit 2} 20 1360 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1480 0 0 {name=Cp2 model=cap_mim_m3_1 W=10.2 L=10.2 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1480 0 1 {name=Cn2 model=cap_mim_m3_1 W=10.2 L=10.2 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 630 1570 0 0 {name=Msw2 L=0.15 W=40 nf=10 mult=4 model=nfet_01v8 spiceprefix=X}
N 0 1450 100 1450 {}
N 1300 1450 1200 1450 {}
N 100 1510 100 1540 {}
N 100 1540 220 1540 {}
N 220 1540 650 1540 {}
N 1200 1510 1200 1540 {}
N 1200 1540 1080 1540 {}
N 1080 1540 1080 1630 {}
N 650 1600 650 1630 {}
N 650 1630 1080 1630 {}
C {lab_wire.sym} 300 1540 0 0 {name=l23 lab=plate_p2}
C {lab_wire.sym} 750 1630 0 0 {name=l24 lab=plate_n2}
N 650 1570 760 1570 {}
C {gnd.sym} 760 1570 0 0 {name=l25 lab=vss global=false}
C {sky130_fd_pr/res_high_po.sym} 220 1720 0 0 {name=Rp2 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1080 1720 0 1 {name=Rn2 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
N 220 1540 220 1690 {}
N 1080 1630 1080 1690 {}
N 200 1720 170 1720 {}
C {gnd.sym} 170 1720 0 0 {name=l26 lab=vss global=false}
N 1100 1720 1130 1720 {}
C {gnd.sym} 1130 1720 0 0 {name=l27 lab=vss global=false}
N 220 1750 220 1920 {}
N 220 1920 810 1920 {}
N 810 1920 1080 1920 {}
N 1080 1920 1080 1750 {}
C {lab_wire.sym} 550 1920 0 0 {name=l28 lab=bias2}
C {sky130_fd_pr/pfet_01v8.sym} 630 1720 0 0 {name=Mup2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 630 1820 0 0 {name=Mdn2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {vdd.sym} 650 1690 0 0 {name=l29 lab=vdd global=false}
N 650 1720 760 1720 {}
C {vdd.sym} 760 1720 0 0 {name=l30 lab=vdd global=false}
N 650 1850 650 1880 {}
C {gnd.sym} 650 1880 0 0 {name=l31 lab=vss global=false}
N 650 1820 760 1820 {}
C {gnd.sym} 760 1820 0 0 {name=l32 lab=vss global=false}
N 650 1750 650 1770 {}
N 650 1770 650 1790 {}
N 650 1770 810 1770 {}
N 810 1770 810 1920 {}
N 610 1570 570 1570 {}
N 570 1570 570 1720 {}
N 570 1720 570 1820 {}
N 570 1820 610 1820 {}
N 570 1720 610 1720 {}
N 570 1770 520 1770 {}
C {lab_pin.sym} 520 1770 0 0 {name=l33 lab=bank2}
T {four lsb units} 130 1410 0 0 0.2 0.2 {}
T {four lsb units} 1110 1410 0 0 0.2 0.2 {}
T {four lsb switches} 820 1565 0 0 0.2 0.2 {}
T {22k, an off plate costs under 1 % of rp} 40 1940 0 0 0.2 0.2 {}
T {22k, an off plate costs under 1 % of rp} 1060 1940 0 0 0.2 0.2 {}
T {plates to vdd when off} 830 1710 0 0 0.2 0.2 {}
T {plates to ground when on} 830 1810 0 0 0.2 0.2 {}
T {bit 3} 20 1980 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2100 0 0 {name=Cp3 model=cap_mim_m3_1 W=10.2 L=10.2 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2100 0 1 {name=Cn3 model=cap_mim_m3_1 W=10.2 L=10.2 MF=8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 630 2190 0 0 {name=Msw3 L=0.15 W=40 nf=10 mult=8 model=nfet_01v8 spiceprefix=X}
N 0 2070 100 2070 {}
N 1300 2070 1200 2070 {}
N 100 2130 100 2160 {}
N 100 2160 220 2160 {}
N 220 2160 650 2160 {}
N 1200 2130 1200 2160 {}
N 1200 2160 1080 2160 {}
N 1080 2160 1080 2250 {}
N 650 2220 650 2250 {}
N 650 2250 1080 2250 {}
C {lab_wire.sym} 300 2160 0 0 {name=l34 lab=plate_p3}
C {lab_wire.sym} 750 2250 0 0 {name=l35 lab=plate_n3}
N 650 2190 760 2190 {}
C {gnd.sym} 760 2190 0 0 {name=l36 lab=vss global=false}
C {sky130_fd_pr/res_high_po.sym} 220 2340 0 0 {name=Rp3 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1080 2340 0 1 {name=Rn3 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
N 220 2160 220 2310 {}
N 1080 2250 1080 2310 {}
N 200 2340 170 2340 {}
C {gnd.sym} 170 2340 0 0 {name=l37 lab=vss global=false}
N 1100 2340 1130 2340 {}
C {gnd.sym} 1130 2340 0 0 {name=l38 lab=vss global=false}
N 220 2370 220 2540 {}
N 220 2540 810 2540 {}
N 810 2540 1080 2540 {}
N 1080 2540 1080 2370 {}
C {lab_wire.sym} 550 2540 0 0 {name=l39 lab=bias3}
C {sky130_fd_pr/pfet_01v8.sym} 630 2340 0 0 {name=Mup3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 630 2440 0 0 {name=Mdn3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {vdd.sym} 650 2310 0 0 {name=l40 lab=vdd global=false}
N 650 2340 760 2340 {}
C {vdd.sym} 760 2340 0 0 {name=l41 lab=vdd global=false}
N 650 2470 650 2500 {}
C {gnd.sym} 650 2500 0 0 {name=l42 lab=vss global=false}
N 650 2440 760 2440 {}
C {gnd.sym} 760 2440 0 0 {name=l43 lab=vss global=false}
N 650 2370 650 2390 {}
N 650 2390 650 2410 {}
N 650 2390 810 2390 {}
N 810 2390 810 2540 {}
N 610 2190 570 2190 {}
N 570 2190 570 2340 {}
N 570 2340 570 2440 {}
N 570 2440 610 2440 {}
N 570 2340 610 2340 {}
N 570 2390 520 2390 {}
C {lab_pin.sym} 520 2390 0 0 {name=l44 lab=bank3}
T {eight lsb units} 130 2030 0 0 0.2 0.2 {}
T {eight lsb units} 1105 2030 0 0 0.2 0.2 {}
T {eight lsb switches} 820 2185 0 0 0.2 0.2 {}
T {22k, an off plate costs under 1 % of rp} 40 2560 0 0 0.2 0.2 {}
T {22k, an off plate costs under 1 % of rp} 1060 2560 0 0 0.2 0.2 {}
T {plates to vdd when off} 830 2330 0 0 0.2 0.2 {}
T {plates to ground when on} 830 2430 0 0 0.2 0.2 {}
T {fixed} 20 2630 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2750 0 0 {name=Cfix1 model=cap_mim_m3_1 W=19.4 L=19.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2870 0 0 {name=Cfix2 model=cap_mim_m3_1 W=19.4 L=19.4 MF=1 spiceprefix=X}
N 0 2720 400 2720 {}
N 400 2780 400 2810 {}
N 400 2810 1300 2810 {}
N 1300 2840 900 2840 {}
N 900 2900 900 2930 {}
N 900 2930 0 2930 {}
T {0.76 pf, sized with the extracted tank rails: top code near 2.55 ghz at slow_cold} 540 2740 0 0 0.2 0.2 {}
T {mirror of cfix1, one bottom plate a side} 1060 2860 0 0 0.2 0.2 {}
N -300 100 0 100 {}
N 0 100 0 210 {}
N 0 210 0 830 {}
N 0 830 0 1450 {}
N 0 1450 0 2070 {}
N 0 2070 0 2720 {}
N 0 2720 0 2930 {}
N 1600 100 1300 100 {}
N 1300 100 1300 210 {}
N 1300 210 1300 830 {}
N 1300 830 1300 1450 {}
N 1300 1450 1300 2070 {}
N 1300 2070 1300 2810 {}
N 1300 2810 1300 2840 {}
N -300 160 -220 160 {}
C {lab_pin.sym} -220 160 0 1 {name=l45 lab=bank0}
N -300 200 -220 200 {}
C {lab_pin.sym} -220 200 0 1 {name=l46 lab=bank1}
N -300 240 -220 240 {}
C {lab_pin.sym} -220 240 0 1 {name=l47 lab=bank2}
N -300 280 -220 280 {}
C {lab_pin.sym} -220 280 0 1 {name=l48 lab=bank3}
N -300 360 -220 360 {}
C {vdd.sym} -220 360 0 0 {name=l49 lab=vdd global=false}
N -300 400 -220 400 {}
C {gnd.sym} -220 400 0 0 {name=l50 lab=vss global=false}
