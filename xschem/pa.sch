v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 400 -80 0 0 {name=p1 lab=pa_d}
C {iopin.sym} 400 80 0 0 {name=p2 lab=ct}
C {ipin.sym} -400 0 0 0 {name=p3 lab=ga}
C {ipin.sym} -400 160 0 0 {name=p4 lab=gb}
C {iopin.sym} -400 220 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -160 0 0 0 {name=M3a L=0.25 W=200 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 0 0 1 {name=M3b L=0.25 W=200 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N -140 -30 -140 -80 {}
N -140 -80 140 -80 {}
N 140 -30 140 -80 {}
N 140 -80 400 -80 {}
N -140 30 -140 80 {}
N -140 80 140 80 {}
N 140 30 140 80 {}
N 140 80 400 80 {}
N -400 0 -180 0 {}
N -400 160 -340 160 {}
C {lab_pin.sym} -340 160 0 1 {name=l1 lab=gb}
N 180 0 260 0 {}
C {lab_pin.sym} 260 0 0 1 {name=l2 lab=gb}
N -140 0 0 0 {}
N 0 0 140 0 {}
C {lab_wire.sym} 0 0 0 0 {name=l3 lab=vss}
N -400 220 -340 220 {}
C {gnd.sym} -340 220 0 0 {name=l4 lab=vss global=false}
T {halves on opposite tank phases, L 0.25 for output resistance} -160 -150 0 0 0.2 0.2 {}
T {200 um each, sized with the divider for the most second-harmonic current} -180 110 0 0 0.2 0.2 {}
