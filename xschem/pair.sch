v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 420 -240 0 0 {name=p1 lab=tp}
C {iopin.sym} 420 -200 0 0 {name=p2 lab=tn}
C {ipin.sym} -420 200 0 0 {name=p3 lab=vg}
C {iopin.sym} 420 240 0 0 {name=p4 lab=tail}
C {iopin.sym} -420 300 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -160 0 0 0 {name=M1 L=0.15 W=200 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 0 0 1 {name=M2 L=0.15 W=200 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 -110 0 0 {name=C1 W=35 L=35 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -110 0 1 {name=C2 W=35 L=35 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -260 140 0 0 {name=R1 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 260 140 0 1 {name=R2 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
N -140 -30 -140 -240 {}
N -140 -240 420 -240 {}
N 140 -30 140 -200 {}
N 140 -200 420 -200 {}
N -140 30 -140 70 {}
N -140 70 0 70 {}
N 140 30 140 70 {}
N 140 70 0 70 {}
N 0 70 0 240 {}
N 0 240 420 240 {}
N -180 0 -260 0 {}
N -260 -80 -260 0 {}
N -260 0 -260 110 {}
N 180 0 260 0 {}
N 260 -80 260 0 {}
N 260 0 260 110 {}
C {lab_wire.sym} -220 0 0 0 {name=l1 lab=g1}
C {lab_wire.sym} 220 0 0 0 {name=l2 lab=g2}
C {lab_pin.sym} -260 -140 0 0 {name=l3 lab=tn}
C {lab_pin.sym} 260 -140 0 1 {name=l4 lab=tp}
N -260 170 -260 200 {}
N -260 200 -420 200 {}
C {lab_pin.sym} 260 170 0 1 {name=l5 lab=vg}
N -140 0 0 0 {}
N 0 0 140 0 {}
C {lab_wire.sym} 0 0 0 0 {name=l6 lab=vss}
N -280 140 -310 140 {}
C {gnd.sym} -310 140 0 0 {name=l7 lab=vss global=false}
N 280 140 310 140 {}
C {gnd.sym} 310 140 0 0 {name=l8 lab=vss global=false}
C {gnd.sym} -380 300 0 0 {name=l9 lab=vss global=false}
N -420 300 -380 300 {}
T {wide lvt devices, so the tank swing at the gates gives short pulses} -160 255 0 0 0.2 0.2 {}
T {5 pf, so the gate sees 90 % of the opposite drain} -420 -190 0 0 0.2 0.2 {}
T {15 k, about 100 x the tank Rp} -430 95 0 0 0.2 0.2 {}
