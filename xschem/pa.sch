v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {halves on opposite tank phases, L 0.25 for output resistance} 0 -200 0 0 0.2 0.2 {}
T {200 um each, sized with the divider for the most second-harmonic current} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M3a L=0.25 W=200 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pa_d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ga}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ct}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M3b L=0.25 W=200 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=pa_d}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=gb}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=ct}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=pa_d}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=ct}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=ga}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=gb}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=vss}
