v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the pair gates behind rb set the dominant pole, and no compensation cap is needed} -120 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.35 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {gm 0.52 ms at 33 ua, own well for tail headroom} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 1 {name=M2 L=0.35 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {gm 0.52 ms at 33 ua, own well for tail headroom} 500 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 330 -180 0 0 {name=M5 L=0.35 W=7 nf=1 mult=7 model=pfet_01v8 spiceprefix=X}
T {7 bias units, 65 ua, vdsat 0.12 v} 440 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 1 {name=M3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror, long for gain} 30 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=M4 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror, long for gain} 540 200 0 0 0.2 0.2 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -120 100 0 0 {name=p2 lab=inn}
C {opin.sym} 680 100 0 0 {name=p3 lab=out}
C {ipin.sym} -120 -180 0 0 {name=p4 lab=ib}
C {iopin.sym} -120 -280 0 1 {name=p5 lab=vdd}
C {iopin.sym} -120 280 0 1 {name=p6 lab=vss}
C {lab_wire.sym} 400 -80 0 0 {name=l1 lab=src}
C {lab_pin.sym} 540 0 0 1 {name=l2 lab=inn}
C {lab_wire.sym} 260 120 0 0 {name=l3 lab=d1}
N -120 -280 350 -280 {}
N -120 280 480 280 {}
N 350 -210 350 -280 {}
N 350 -180 350 -210 {}
N -120 -180 310 -180 {}
N 350 -150 350 -80 {}
N 220 -80 350 -80 {}
N 350 -80 480 -80 {}
N 220 -30 220 -80 {}
N 220 0 220 -30 {}
N 480 -30 480 -80 {}
N 480 0 480 -30 {}
N -120 0 180 0 {}
N 520 0 540 0 {}
N 220 30 220 120 {}
N 220 120 220 170 {}
N 480 30 480 100 {}
N 480 100 480 170 {}
N 480 100 680 100 {}
N 260 200 300 200 {}
N 300 200 440 200 {}
N 300 200 300 120 {}
N 300 120 220 120 {}
N 220 200 220 230 {}
N 220 230 220 280 {}
N 480 200 480 230 {}
N 480 230 480 280 {}
