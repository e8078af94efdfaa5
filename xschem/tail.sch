v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=0.5 W=808.5 nf=231 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lM0d lab=d0}
C {lab_pin.sym} -20 0 0 0 {name=lM0g lab=nb}
C {lab_pin.sym} 20 30 0 1 {name=lM0s lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=lM0b lab=vss}
T {231 x the 3.5/0.5 reference, 2.1 mA at vds 0.2 v; 3.55 mA at the top code keeps supply power under 7.5 mw over mismatch} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=S0 L=0.15 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=lS0d lab=tail}
C {lab_pin.sym} -20 -160 0 0 {name=lS0g lab=en}
C {lab_pin.sym} 20 -130 0 1 {name=lS0s lab=d0}
C {lab_pin.sym} 20 -160 0 1 {name=lS0b lab=vss}
T {3 ohm, 7 mV off the mirror vds} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=0.5 W=192.5 nf=55 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=lM1d lab=d1}
C {lab_pin.sym} 280 0 0 0 {name=lM1g lab=nb}
C {lab_pin.sym} 320 30 0 1 {name=lM1s lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=lM1b lab=vss}
T {55 x, 0.5 mA} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=S1 L=0.15 W=25 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -190 0 1 {name=lS1d lab=tail}
C {lab_pin.sym} 280 -160 0 0 {name=lS1g lab=pwr0}
C {lab_pin.sym} 320 -130 0 1 {name=lS1s lab=d1}
C {lab_pin.sym} 320 -160 0 1 {name=lS1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=0.5 W=385 nf=110 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=lM2d lab=d2}
C {lab_pin.sym} 580 0 0 0 {name=lM2g lab=nb}
C {lab_pin.sym} 620 30 0 1 {name=lM2s lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=lM2b lab=vss}
T {110 x, 1.0 mA} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=S2 L=0.15 W=50 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=lS2d lab=tail}
C {lab_pin.sym} 580 -160 0 0 {name=lS2g lab=pwr1}
C {lab_pin.sym} 620 -130 0 1 {name=lS2s lab=d2}
C {lab_pin.sym} 620 -160 0 1 {name=lS2b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=C0 W=34 L=34 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=lC0t lab=tail}
C {lab_pin.sym} 0 -370 0 0 {name=lC0b lab=vss}
T {base segment small, so that g2 > 2 wlo ctail at the lowest code; the switched segments restore the top code} 40 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=C1 W=23.85 L=23.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 0 {name=lC1t lab=tail}
C {lab_pin.sym} 300 -370 0 0 {name=lC1b lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=T1 L=0.15 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=lT1d lab=n1}
C {lab_pin.sym} 280 -300 0 0 {name=lT1g lab=pwr0}
C {lab_pin.sym} 320 -270 0 1 {name=lT1s lab=vss}
C {lab_pin.sym} 320 -300 0 1 {name=lT1b lab=vss}
T {5 ohm against 80 ohm at 2f} 340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=C2 W=33.75 L=33.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=lC2t lab=tail}
C {lab_pin.sym} 600 -370 0 0 {name=lC2b lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=T2 L=0.15 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=lT2d lab=n2}
C {lab_pin.sym} 580 -300 0 0 {name=lT2g lab=pwr1}
C {lab_pin.sym} 620 -270 0 1 {name=lT2s lab=vss}
C {lab_pin.sym} 620 -300 0 1 {name=lT2b lab=vss}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=tail}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=nb}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=pwr0}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=pwr1}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
