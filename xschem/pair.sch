v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wide lvt devices, so the tank swing at the gates gives short pulses} -120 -260 0 0 0.25 0.25 {}
T {5 pf, so the gate sees 90 % of the opposite drain} 80 -200 0 0 0.2 0.2 {}
T {15 k, about 100 x the tank Rp} 80 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=200 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.15 W=200 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=tn}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=g2}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -180 0 0 {name=C1 W=35 L=35 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -210 0 0 {name=l9 lab=tn}
C {lab_pin.sym} 0 -150 0 0 {name=l10 lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -180 0 0 {name=C2 W=35 L=35 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -210 0 0 {name=l11 lab=tp}
C {lab_pin.sym} 300 -150 0 0 {name=l12 lab=g2}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=R1 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 0 0 {name=l13 lab=g1}
C {lab_pin.sym} 0 190 0 0 {name=l14 lab=vg}
C {lab_pin.sym} -20 160 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 160 0 0 {name=R2 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 130 0 0 {name=l16 lab=g2}
C {lab_pin.sym} 300 190 0 0 {name=l17 lab=vg}
C {lab_pin.sym} 280 160 0 0 {name=l18 lab=vss}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=tp}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=tn}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=vg}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=tail}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=vss}
