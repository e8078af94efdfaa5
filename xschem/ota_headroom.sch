v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 0 0 0 {name=M1 L=2 W=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=src}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {native, vgs 0.44 v leaves the tail 0.16 v} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 400 0 0 0 {name=M2 L=2 W=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=src}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {native, vgs 0.44 v leaves the tail 0.16 v} 340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=0.5 W=14 nf=4 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=src}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {6 bias units, 31 ua, vdsat 0.06 v} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 1200 30 0 1 {name=l14 lab=vss}
T {2.5 pf; with 0.21 pf the loop rang at 22 to 27 mhz in operation, where the pa adds gain} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M3 L=1 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l16 lab=d1}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=d1}
C {lab_pin.sym} 20 260 0 1 {name=l18 lab=vdd}
T {vdsat 0.18 v, out to 1.55 v at 1.71 v} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 260 0 0 {name=M4 L=1 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 380 260 0 0 {name=l20 lab=d1}
C {lab_pin.sym} 420 290 0 1 {name=l21 lab=out}
C {lab_pin.sym} 420 260 0 1 {name=l22 lab=vdd}
T {vdsat 0.18 v, out to 1.55 v at 1.71 v} 340 320 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 20 0 0 {name=p2 lab=inn}
C {opin.sym} -400 40 0 0 {name=p3 lab=out}
C {ipin.sym} -400 60 0 0 {name=p4 lab=ib}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vss}
