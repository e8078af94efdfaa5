v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1700 -300 0 0 {name=p1 lab=tail}
C {ipin.sym} -200 100 0 0 {name=p2 lab=nb}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -60 0 0 {name=p4 lab=pwr0}
C {ipin.sym} -200 -20 0 0 {name=p5 lab=pwr1}
C {iopin.sym} -200 200 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=S0 L=0.15 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=0.5 W=808.5 nf=231 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 -230 20 -300 {}
N 20 -170 20 -30 {}
C {lab_wire.sym} 20 -100 0 0 {name=l1 lab=d0}
N 20 -200 130 -200 {}
C {gnd.sym} 130 -200 0 0 {name=l2 lab=vss global=false}
N 20 0 130 0 {}
C {gnd.sym} 130 0 0 0 {name=l3 lab=vss global=false}
N 20 30 20 60 {}
C {gnd.sym} 20 60 0 0 {name=l4 lab=vss global=false}
N -20 0 -20 100 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=S1 L=0.15 W=25 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=0.5 W=192.5 nf=55 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 -230 320 -300 {}
N 320 -170 320 -30 {}
C {lab_wire.sym} 320 -100 0 0 {name=l5 lab=d1}
N 320 -200 430 -200 {}
C {gnd.sym} 430 -200 0 0 {name=l6 lab=vss global=false}
N 320 0 430 0 {}
C {gnd.sym} 430 0 0 0 {name=l7 lab=vss global=false}
N 320 30 320 60 {}
C {gnd.sym} 320 60 0 0 {name=l8 lab=vss global=false}
N 280 0 280 100 {}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=pwr0}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=S2 L=0.15 W=50 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=0.5 W=385 nf=110 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 -230 620 -300 {}
N 620 -170 620 -30 {}
C {lab_wire.sym} 620 -100 0 0 {name=l10 lab=d2}
N 620 -200 730 -200 {}
C {gnd.sym} 730 -200 0 0 {name=l11 lab=vss global=false}
N 620 0 730 0 {}
C {gnd.sym} 730 0 0 0 {name=l12 lab=vss global=false}
N 620 30 620 60 {}
C {gnd.sym} 620 60 0 0 {name=l13 lab=vss global=false}
N 580 0 580 100 {}
C {lab_pin.sym} 580 -200 0 0 {name=l14 lab=pwr1}
N -200 100 -20 100 {}
N -20 100 280 100 {}
N 280 100 580 100 {}
N -200 -200 -20 -200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -230 0 0 {name=C0 W=34 L=34 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 900 -260 900 -300 {}
N 900 -200 900 -170 {}
C {gnd.sym} 900 -170 0 0 {name=l15 lab=vss global=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -230 0 0 {name=C1 W=23.85 L=23.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1130 -110 0 0 {name=T1 L=0.15 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
N 1150 -260 1150 -300 {}
N 1150 -200 1150 -140 {}
C {lab_wire.sym} 1150 -170 0 0 {name=l16 lab=n1}
C {lab_pin.sym} 1110 -110 0 0 {name=l17 lab=pwr0}
N 1150 -110 1260 -110 {}
C {gnd.sym} 1260 -110 0 0 {name=l18 lab=vss global=false}
N 1150 -80 1150 -50 {}
C {gnd.sym} 1150 -50 0 0 {name=l19 lab=vss global=false}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 -230 0 0 {name=C2 W=33.75 L=33.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1430 -110 0 0 {name=T2 L=0.15 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
N 1450 -260 1450 -300 {}
N 1450 -200 1450 -140 {}
C {lab_wire.sym} 1450 -170 0 0 {name=l20 lab=n2}
C {lab_pin.sym} 1410 -110 0 0 {name=l21 lab=pwr1}
N 1450 -110 1560 -110 {}
C {gnd.sym} 1560 -110 0 0 {name=l22 lab=vss global=false}
N 1450 -80 1450 -50 {}
C {gnd.sym} 1450 -50 0 0 {name=l23 lab=vss global=false}
N 20 -300 320 -300 {}
N 320 -300 620 -300 {}
N 620 -300 900 -300 {}
N 900 -300 1150 -300 {}
N 1150 -300 1450 -300 {}
N 1450 -300 1700 -300 {}
N -200 -60 -140 -60 {}
C {lab_pin.sym} -140 -60 0 1 {name=l24 lab=pwr0}
N -200 -20 -140 -20 {}
C {lab_pin.sym} -140 -20 0 1 {name=l25 lab=pwr1}
N -200 200 -140 200 {}
C {gnd.sym} -140 200 0 0 {name=l26 lab=vss global=false}
T {231 x the 3.5/0.5 reference, 2.1 mA at vds 0.2 v; 3.55 mA at the top code keeps supply power under 7.5 mw over mismatch} -20 125 0 0 0.2 0.2 {}
T {55 x, 0.5 mA} 340 35 0 0 0.2 0.2 {}
T {110 x, 1.0 mA} 640 35 0 0 0.2 0.2 {}
T {3 ohm, 7 mV off the mirror vds} 40 -160 0 0 0.2 0.2 {}
T {5 ohm against 80 ohm at 2f} 1170 -70 0 0 0.2 0.2 {}
T {base segment small, so that g2 > 2 wlo ctail at the lowest code; the switched segments restore the top code} 880 -350 0 0 0.2 0.2 {}
