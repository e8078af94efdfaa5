v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the pair gates behind rb set the dominant pole, and no compensation cap is needed} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.35 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=src}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=d1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=src}
T {gm 0.52 ms at 33 ua, own well for tail headroom} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.35 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=src}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=out}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=src}
T {gm 0.52 ms at 33 ua, own well for tail headroom} 340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 L=0.35 W=7 nf=1 mult=7 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=src}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {7 bias units, 65 ua, vdsat 0.12 v} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=d1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {mirror, long for gain} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M4 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=out}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vss}
T {mirror, long for gain} -60 320 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 20 0 0 {name=p2 lab=inn}
C {opin.sym} -400 40 0 0 {name=p3 lab=out}
C {ipin.sym} -400 60 0 0 {name=p4 lab=ib}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vss}
