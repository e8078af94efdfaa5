v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -220 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 -200 0 0 {name=p2 lab=tn}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=vtune}
C {ipin.sym} -400 -160 0 0 {name=p4 lab=vmod}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p6 lab=vss}
T {channel varactor} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=Cctp model=cap_mim_m3_1 W=27.9 L=27.9 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=tp}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=tune_gate_p}
T {3.1 pf, three times the inverted cv} 30 -308 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=Mvtp L=0.5 W=66 nf=15 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l3 lab=vtune}
C {lab_pin.sym} 180 -100 0 0 {name=l4 lab=tune_gate_p}
C {lab_pin.sym} 220 -70 0 1 {name=l5 lab=vtune}
C {lab_pin.sym} 220 -100 0 1 {name=l6 lab=vdd}
T {1.03 pf inverted, l 0.5 for a 5.7 to 1 swing} 330 -108 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=Rgtp W=0.35 L=7.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 90 0 1 {name=l7 lab=tune_gate_p}
C {lab_pin.sym} 0 150 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -20 120 0 0 {name=l9 lab=vss}
T {8k, gate recovers in 30 ns after a vtune step} 30 112 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -300 0 0 {name=Cctn model=cap_mim_m3_1 W=27.9 L=27.9 MF=2 spiceprefix=X}
C {lab_pin.sym} 550 -330 0 1 {name=l10 lab=tn}
C {lab_pin.sym} 550 -270 0 1 {name=l11 lab=tune_gate_n}
T {3.1 pf, three times the inverted cv} 580 -308 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -100 0 0 {name=Mvtn L=0.5 W=66 nf=15 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -130 0 1 {name=l12 lab=vtune}
C {lab_pin.sym} 730 -100 0 0 {name=l13 lab=tune_gate_n}
C {lab_pin.sym} 770 -70 0 1 {name=l14 lab=vtune}
C {lab_pin.sym} 770 -100 0 1 {name=l15 lab=vdd}
T {1.03 pf inverted, l 0.5 for a 5.7 to 1 swing} 880 -108 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 550 120 0 0 {name=Rgtn W=0.35 L=7.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 90 0 1 {name=l16 lab=tune_gate_n}
C {lab_pin.sym} 550 150 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 530 120 0 0 {name=l18 lab=vss}
T {8k, gate recovers in 30 ns after a vtune step} 580 112 0 0 0.3 0.3 {}
T {gfsk varactor} 1300 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -300 0 0 {name=Ccmp model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=l19 lab=tp}
C {lab_pin.sym} 1300 -270 0 1 {name=l20 lab=mod_gate_p}
T {89 ff, 14 times cv so the gate follows the tank} 1330 -308 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=Mvmp L=0.5 W=1.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l21 lab=vmod}
C {lab_pin.sym} 1480 -100 0 0 {name=l22 lab=mod_gate_p}
C {lab_pin.sym} 1520 -70 0 1 {name=l23 lab=vmod}
C {lab_pin.sym} 1520 -100 0 1 {name=l24 lab=vdd}
T {250 khz for 0.2 v about vmod 1.05 v} 1630 -108 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1300 120 0 0 {name=Rgmp W=0.35 L=52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 90 0 1 {name=l25 lab=mod_gate_p}
C {lab_pin.sym} 1300 150 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1280 120 0 0 {name=l27 lab=vss}
T {53k, holds dc only, keeps tank loss low} 1330 112 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 -300 0 0 {name=Ccmn model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1850 -330 0 1 {name=l28 lab=tn}
C {lab_pin.sym} 1850 -270 0 1 {name=l29 lab=mod_gate_n}
T {89 ff, 14 times cv so the gate follows the tank} 1880 -308 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -100 0 0 {name=Mvmn L=0.5 W=1.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 -130 0 1 {name=l30 lab=vmod}
C {lab_pin.sym} 2030 -100 0 0 {name=l31 lab=mod_gate_n}
C {lab_pin.sym} 2070 -70 0 1 {name=l32 lab=vmod}
C {lab_pin.sym} 2070 -100 0 1 {name=l33 lab=vdd}
T {250 khz for 0.2 v about vmod 1.05 v} 2180 -108 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1850 120 0 0 {name=Rgmn W=0.35 L=52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1850 90 0 1 {name=l34 lab=mod_gate_n}
C {lab_pin.sym} 1850 150 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1830 120 0 0 {name=l36 lab=vss}
T {53k, holds dc only, keeps tank loss low} 1880 112 0 0 0.3 0.3 {}
