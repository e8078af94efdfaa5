v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 200 0 0 0 {name=M1 L=2 W=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X}
T {native, vgs 0.44 v leaves the tail 0.16 v} -30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 500 0 0 1 {name=M2 L=2 W=4 nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X}
T {native, vgs 0.44 v leaves the tail 0.16 v} 500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 180 0 0 {name=M5 L=0.5 W=14 nf=4 mult=6 model=nfet_01v8 spiceprefix=X}
T {6 bias units, 31 ua, vdsat 0.06 v} 450 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 100 0 0 {name=C1 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
T {2.5 pf; with 0.21 pf the loop rang at 22 to 27 mhz in operation, where the pa adds gain} 790 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -180 0 1 {name=M3 L=1 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {vdsat 0.18 v, out to 1.55 v at 1.71 v} -30 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -180 0 0 {name=M4 L=1 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {vdsat 0.18 v, out to 1.55 v at 1.71 v} 580 -185 0 0 0.2 0.2 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -120 100 0 0 {name=p2 lab=inn}
C {opin.sym} 900 -90 0 0 {name=p3 lab=out}
C {ipin.sym} -120 180 0 0 {name=p4 lab=ib}
C {iopin.sym} -120 -280 0 1 {name=p5 lab=vdd}
C {iopin.sym} -120 280 0 1 {name=p6 lab=vss}
C {lab_wire.sym} 260 -110 0 0 {name=l1 lab=d1}
C {lab_pin.sym} 540 0 0 1 {name=l2 lab=inn}
C {lab_pin.sym} 350 0 3 1 {name=l3 lab=vss}
C {lab_wire.sym} 400 80 0 0 {name=l4 lab=src}
N -120 -280 480 -280 {}
N -120 280 760 280 {}
N 220 -210 220 -280 {}
N 220 -180 220 -210 {}
N 480 -210 480 -280 {}
N 480 -180 480 -210 {}
N 260 -180 300 -180 {}
N 300 -180 440 -180 {}
N 300 -180 300 -110 {}
N 300 -110 220 -110 {}
N 220 -150 220 -110 {}
N 220 -110 220 -30 {}
N 480 -150 480 -90 {}
N 480 -90 480 -30 {}
N 480 -90 760 -90 {}
N 760 -90 900 -90 {}
N 760 -90 760 70 {}
N 760 130 760 280 {}
N -120 0 180 0 {}
N 520 0 540 0 {}
N 220 0 350 0 {}
N 350 0 480 0 {}
N 220 30 220 80 {}
N 480 30 480 80 {}
N 220 80 350 80 {}
N 350 80 480 80 {}
N 350 150 350 80 {}
N -120 180 310 180 {}
N 350 180 350 210 {}
N 350 210 350 280 {}
