v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -160 0 1 {name=p1 lab=tp}
C {iopin.sym} 800 -160 0 0 {name=p2 lab=tn}
C {ipin.sym} -800 -220 0 0 {name=p3 lab=vtune}
C {ipin.sym} -800 720 0 0 {name=p4 lab=vmod}
C {iopin.sym} -800 -300 0 1 {name=p5 lab=vdd}
C {iopin.sym} -800 800 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -270 0 0 0 {name=Mvtp L=0.5 W=66 nf=15 mult=4 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 270 0 0 1 {name=Mvtn L=0.5 W=66 nf=15 mult=4 model=pfet_01v8 spiceprefix=X}
N -250 -30 -250 -80 {}
N -250 -80 0 -80 {}
N 0 -80 250 -80 {}
N 250 -80 250 -30 {}
N -250 30 -250 80 {}
N -250 80 0 80 {}
N 0 80 250 80 {}
N 250 80 250 30 {}
N 0 -80 0 80 {}
N -250 0 -120 0 {}
C {vdd.sym} -120 0 0 0 {name=l1 lab=vdd global=false}
N 250 0 120 0 {}
C {vdd.sym} 120 0 0 0 {name=l2 lab=vdd global=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -100 0 0 {name=Cctp model=cap_mim_m3_1 W=27.9 L=27.9 MF=2 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -400 70 0 0 {name=Rgtp W=0.35 L=7.6 model=res_high_po spiceprefix=X mult=1}
N -400 -70 -400 0 {}
N -400 0 -400 40 {}
N -400 0 -290 0 {}
C {lab_wire.sym} -300 0 0 0 {name=l3 lab=tune_gate_p}
N -400 100 -400 120 {}
C {gnd.sym} -400 120 0 0 {name=l4 lab=vss global=false}
N -420 70 -450 70 {}
C {gnd.sym} -450 70 0 0 {name=l5 lab=vss global=false}
N -400 -130 -400 -160 {}
N -400 -160 -720 -160 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 1 {name=Cctn model=cap_mim_m3_1 W=27.9 L=27.9 MF=2 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 400 70 0 1 {name=Rgtn W=0.35 L=7.6 model=res_high_po spiceprefix=X mult=1}
N 400 -70 400 0 {}
N 400 0 400 40 {}
N 400 0 290 0 {}
C {lab_wire.sym} 390 0 0 0 {name=l6 lab=tune_gate_n}
N 400 100 400 120 {}
C {gnd.sym} 400 120 0 0 {name=l7 lab=vss global=false}
N 420 70 450 70 {}
C {gnd.sym} 450 70 0 0 {name=l8 lab=vss global=false}
N 400 -130 400 -160 {}
N 400 -160 720 -160 {}
N 0 -80 0 -220 {}
N 0 -220 -800 -220 {}
C {sky130_fd_pr/pfet_01v8.sym} -270 500 0 0 {name=Mvmp L=0.5 W=1.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 270 500 0 1 {name=Mvmn L=0.5 W=1.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -250 470 -250 420 {}
N -250 420 0 420 {}
N 0 420 250 420 {}
N 250 420 250 470 {}
N -250 530 -250 580 {}
N -250 580 0 580 {}
N 0 580 250 580 {}
N 250 580 250 530 {}
N 0 420 0 580 {}
N -250 500 -120 500 {}
C {vdd.sym} -120 500 0 0 {name=l9 lab=vdd global=false}
N 250 500 120 500 {}
C {vdd.sym} 120 500 0 0 {name=l10 lab=vdd global=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 400 0 0 {name=Ccmp model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -400 570 0 0 {name=Rgmp W=0.35 L=52 model=res_high_po spiceprefix=X mult=1}
N -400 430 -400 500 {}
N -400 500 -400 540 {}
N -400 500 -290 500 {}
C {lab_wire.sym} -300 500 0 0 {name=l11 lab=mod_gate_p}
N -400 600 -400 620 {}
C {gnd.sym} -400 620 0 0 {name=l12 lab=vss global=false}
N -420 570 -450 570 {}
C {gnd.sym} -450 570 0 0 {name=l13 lab=vss global=false}
N -400 370 -400 340 {}
N -400 340 -720 340 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 1 {name=Ccmn model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 400 570 0 1 {name=Rgmn W=0.35 L=52 model=res_high_po spiceprefix=X mult=1}
N 400 430 400 500 {}
N 400 500 400 540 {}
N 400 500 290 500 {}
C {lab_wire.sym} 390 500 0 0 {name=l14 lab=mod_gate_n}
N 400 600 400 620 {}
C {gnd.sym} 400 620 0 0 {name=l15 lab=vss global=false}
N 420 570 450 570 {}
C {gnd.sym} 450 570 0 0 {name=l16 lab=vss global=false}
N 400 370 400 340 {}
N 400 340 720 340 {}
N 0 580 0 720 {}
N 0 720 -800 720 {}
N -800 -160 -720 -160 {}
N -720 -160 -720 340 {}
N 800 -160 720 -160 {}
N 720 -160 720 340 {}
N -800 -300 -740 -300 {}
C {vdd.sym} -740 -300 0 0 {name=l17 lab=vdd global=false}
N -800 800 -740 800 {}
C {gnd.sym} -740 800 0 0 {name=l18 lab=vss global=false}
T {channel varactor} -120 -330 0 0 0.4 0.4 {}
T {gfsk varactor} -100 240 0 0 0.4 0.4 {}
T {3.1 pf, three times the inverted cv} -700 -110 0 0 0.2 0.2 {}
T {3.1 pf, three times the inverted cv} 490 -110 0 0 0.2 0.2 {}
T {1.03 pf inverted, l 0.5 for a 5.7 to 1 swing} -250 95 0 0 0.2 0.2 {}
T {1.03 pf inverted, l 0.5 for a 5.7 to 1 swing} 30 95 0 0 0.2 0.2 {}
T {8k, gate recovers in 30 ns after a vtune step} -700 45 0 0 0.2 0.2 {}
T {8k, gate recovers in 30 ns after a vtune step} 490 45 0 0 0.2 0.2 {}
T {89 ff, 14 times cv so the gate follows the tank} -700 290 0 0 0.2 0.2 {}
T {89 ff, 14 times cv so the gate follows the tank} 440 290 0 0 0.2 0.2 {}
T {250 khz for 0.2 v about vmod 1.05 v} -250 595 0 0 0.2 0.2 {}
T {250 khz for 0.2 v about vmod 1.05 v} 30 595 0 0 0.2 0.2 {}
T {53k, holds dc only, keeps tank loss low} -700 545 0 0 0.2 0.2 {}
T {53k, holds dc only, keeps tank loss low} 490 545 0 0 0.2 0.2 {}
