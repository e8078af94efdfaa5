v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} -40 -650 2 1 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {iref switch, 20 mv at 10 ua} -10 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -380 0 1 {name=M2 L=1.5 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail mirror unit, carries iref} 180 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -380 0 0 {name=M3 L=1.5 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1:1 copy into the pmos bias} 390 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -680 0 1 {name=M4 L=0.35 W=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pmos unit, 10 ua, small gate for a fast start} 650 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -680 0 0 {name=M5 L=0.35 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {half unit, 6 ua} 930 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -380 0 0 {name=M6 L=0.5 W=14 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {nmos unit, vdsat 0.06 v} 930 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=M7 L=1.5 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {detector, same as the tail unit} 230 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M8 L=6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.4 to 2.5 ua, trips 115 mv below the final nb} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {detector inverter} 490 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 340 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {detector inverter} 490 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 -680 0 0 {name=M11 L=0.5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {90 to 170 ua into nb} 170 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -470 0 0 {name=M12 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pulls ib1 off the rail} 570 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {boost buffer} 690 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 340 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {boost buffer} 690 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 170 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {vgpa pre-charge, stops a vt below vdd} 850 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 0 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {enable inverter} -130 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 340 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {enable inverter} -130 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -220 -670 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {sinks iref when off} -190 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 -470 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {off} 50 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {off, holds the boost off} 30 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -680 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {off} 430 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -470 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {off} 1050 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 340 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {off} 1070 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 340 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {off} 850 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -350 0 0 {name=R1 W=1 L=56 model=res_high_po spiceprefix=X}
T {20 kohm unit, equal units for the ratio} 1860 -356 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -410 0 0 {name=R2 W=1 L=56 model=res_high_po spiceprefix=X}
T {20 kohm unit, equal units for the ratio} 1860 -416 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -470 0 0 {name=R3 W=1 L=56 model=res_high_po spiceprefix=X}
T {20 kohm unit, equal units for the ratio} 1860 -476 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -530 0 0 {name=R4 W=1 L=56 model=res_high_po spiceprefix=X}
T {20 kohm unit, equal units for the ratio} 1860 -536 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -590 0 0 {name=R5 W=1 L=56 model=res_high_po spiceprefix=X}
T {20 kohm unit, equal units for the ratio} 1860 -596 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -650 0 0 {name=R6 W=1 L=56 model=res_high_po spiceprefix=X}
T {20 kohm unit, equal units for the ratio} 1860 -656 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -710 0 0 {name=R7 W=1 L=56 model=res_high_po spiceprefix=X}
T {20 kohm unit, equal units for the ratio} 1860 -716 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -770 0 0 {name=R8 W=1 L=56 model=res_high_po spiceprefix=X}
T {20 kohm unit, equal units for the ratio} 1860 -776 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -830 0 0 {name=R9 W=1 L=56 model=res_high_po spiceprefix=X}
T {20 kohm unit, equal units for the ratio} 1860 -836 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1340 -350 0 0 {name=R10 W=1 L=56 model=res_high_po spiceprefix=X}
T {20 kohm unit, equal units for the ratio} 1440 -356 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1340 -410 0 0 {name=R11 W=1 L=56 model=res_high_po spiceprefix=X}
T {20 kohm unit, equal units for the ratio} 1440 -416 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1340 -470 0 0 {name=R12 W=1 L=56 model=res_high_po spiceprefix=X}
T {20 kohm unit, equal units for the ratio} 1440 -476 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1340 -530 0 0 {name=R13 W=1 L=56 model=res_high_po spiceprefix=X}
T {20 kohm unit, equal units for the ratio} 1440 -536 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1340 -590 0 0 {name=R14 W=1 L=56 model=res_high_po spiceprefix=X}
T {20 kohm unit, equal units for the ratio} 1440 -596 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1340 -650 0 0 {name=R15 W=1 L=56 model=res_high_po spiceprefix=X}
T {20 kohm unit, equal units for the ratio} 1440 -656 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1340 -710 0 0 {name=R16 W=1 L=56 model=res_high_po spiceprefix=X}
T {20 kohm unit, equal units for the ratio} 1440 -716 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1340 -770 0 0 {name=R17 W=1 L=56 model=res_high_po spiceprefix=X}
T {20 kohm unit, equal units for the ratio} 1440 -776 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1340 -830 0 0 {name=R18 W=1 L=56 model=res_high_po spiceprefix=X}
T {20 kohm unit, equal units for the ratio} 1440 -836 0 0 0.2 0.2 {}
T {the boost runs from enable until nb is about 115 mv short of its final value, and then leaves nb to iref} -340 -200 0 0 0.3 0.3 {}
T {vtref = vdd/9 and vctref = 7/18 vdd, and the string stays on when en is low} 1300 -950 0 0 0.3 0.3 {}
C {iopin.sym} -340 -760 0 1 {name=p1 lab=iref}
C {ipin.sym} -340 170 0 0 {name=p2 lab=en}
C {opin.sym} 1180 -680 0 0 {name=p3 lab=nb}
C {opin.sym} 2120 -440 0 0 {name=p4 lab=vtref}
C {opin.sym} 2120 -740 0 0 {name=p5 lab=vctref}
C {opin.sym} 1180 -620 0 0 {name=p6 lab=ib1}
C {opin.sym} 1180 -560 0 0 {name=p7 lab=ib2}
C {iopin.sym} 1180 290 0 0 {name=p8 lab=vg}
C {iopin.sym} 1180 250 0 0 {name=p9 lab=vgpa}
C {iopin.sym} -420 -880 0 1 {name=p10 lab=vdd}
C {iopin.sym} -420 560 0 1 {name=p11 lab=vss}
C {lab_pin.sym} -240 -670 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -60 -650 0 0 {name=l2 lab=en}
C {lab_pin.sym} 60 -650 0 1 {name=l3 lab=vss}
C {lab_wire.sym} 160 -500 0 0 {name=l4 lab=nb}
C {lab_pin.sym} 0 -470 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 120 -680 0 0 {name=l6 lab=kb}
C {lab_pin.sym} 380 -680 0 0 {name=l7 lab=en}
C {lab_pin.sym} 520 -470 0 0 {name=l8 lab=kd}
C {lab_wire.sym} 620 -600 0 0 {name=l9 lab=ib1}
C {lab_pin.sym} 1000 -470 0 0 {name=l10 lab=enb}
C {lab_wire.sym} -60 120 0 0 {name=l11 lab=enb}
C {lab_wire.sym} 100 170 0 0 {name=l12 lab=kd}
C {lab_pin.sym} 180 340 0 0 {name=l13 lab=nb}
C {lab_wire.sym} 540 170 0 0 {name=l14 lab=kb}
C {lab_wire.sym} 740 170 0 0 {name=l15 lab=kc}
C {lab_pin.sym} 920 170 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 800 340 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 1020 340 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 1340 -380 0 0 {name=l19 lab=r10}
C {lab_pin.sym} 1340 -440 0 0 {name=l20 lab=r11}
C {lab_pin.sym} 1340 -500 0 0 {name=l21 lab=r12}
C {lab_pin.sym} 1340 -560 0 0 {name=l22 lab=r13}
C {lab_pin.sym} 1340 -620 0 0 {name=l23 lab=r14}
C {lab_pin.sym} 1340 -680 0 0 {name=l24 lab=r15}
C {lab_pin.sym} 1340 -740 0 0 {name=l25 lab=r16}
C {lab_pin.sym} 1340 -800 0 0 {name=l26 lab=r17}
C {lab_pin.sym} 1760 -380 0 0 {name=l27 lab=r1}
C {lab_pin.sym} 1760 -500 0 0 {name=l28 lab=r3}
C {lab_pin.sym} 1760 -560 0 0 {name=l29 lab=r4}
C {lab_pin.sym} 1760 -620 0 0 {name=l30 lab=r5}
C {lab_pin.sym} 1760 -680 0 0 {name=l31 lab=r6}
C {lab_pin.sym} 1760 -800 0 0 {name=l32 lab=r8}
C {lab_wire.sym} 1680 -600 0 0 {name=l33 lab=r9}
N -420 -880 -380 -880 {}
N -380 -880 1340 -880 {}
N 1340 -880 1340 -860 {}
N -380 -880 -380 -100 {}
N -380 -100 840 -100 {}
N -200 -250 2160 -250 {}
N 2160 -250 2160 560 {}
N -420 560 2160 560 {}
N -340 -760 -20 -760 {}
N -20 -760 -20 -680 {}
N -200 -700 -200 -760 {}
N -200 -670 -200 -640 {}
N -200 -640 -200 -250 {}
N -20 -650 60 -650 {}
N -20 -620 -20 -560 {}
N -20 -560 160 -560 {}
N 160 -650 160 -410 {}
N 40 -500 40 -560 {}
N 40 -470 40 -440 {}
N 40 -440 40 -250 {}
N 160 -380 160 -350 {}
N 160 -350 160 -250 {}
N 380 -380 380 -350 {}
N 380 -350 380 -250 {}
N 920 -380 920 -350 {}
N 920 -350 920 -250 {}
N 160 -680 160 -710 {}
N 160 -710 160 -880 {}
N 420 -680 420 -710 {}
N 420 -710 420 -880 {}
N 620 -680 620 -710 {}
N 620 -710 620 -880 {}
N 920 -680 920 -710 {}
N 920 -710 920 -880 {}
N 200 -380 230 -380 {}
N 230 -380 340 -380 {}
N 230 -380 230 -440 {}
N 230 -440 160 -440 {}
N 380 -410 380 -560 {}
N 380 -560 620 -560 {}
N 620 -560 620 -650 {}
N 420 -650 420 -560 {}
N 560 -500 560 -560 {}
N 560 -470 560 -440 {}
N 560 -440 560 -250 {}
N 660 -680 690 -680 {}
N 690 -680 880 -680 {}
N 690 -680 690 -620 {}
N 690 -620 620 -620 {}
N 920 -650 920 -410 {}
N 880 -380 860 -380 {}
N 860 -380 860 -440 {}
N 860 -440 920 -440 {}
N 920 -560 1180 -560 {}
N 1040 -500 1040 -560 {}
N 1040 -470 1040 -440 {}
N 1040 -440 1040 -250 {}
N -180 0 -200 0 {}
N -200 0 -200 340 {}
N -200 340 -180 340 {}
N -340 170 -200 170 {}
N -140 30 -140 310 {}
N -140 170 -60 170 {}
N -20 0 -60 0 {}
N -60 0 -60 340 {}
N -60 340 -20 340 {}
N 20 30 20 310 {}
N 220 310 220 170 {}
N 20 170 420 170 {}
N 440 0 420 0 {}
N 420 0 420 340 {}
N 420 340 440 340 {}
N 480 30 480 310 {}
N 480 170 620 170 {}
N 640 0 620 0 {}
N 620 0 620 340 {}
N 620 340 640 340 {}
N 680 30 680 310 {}
N 680 170 800 170 {}
N 20 0 20 -30 {}
N 20 -30 20 -100 {}
N 480 0 480 -30 {}
N 480 -30 480 -100 {}
N 680 0 680 -30 {}
N 680 -30 680 -100 {}
N -140 0 -140 -30 {}
N -140 -30 -140 -100 {}
N 220 340 220 370 {}
N 220 370 220 560 {}
N 480 340 480 370 {}
N 480 370 480 560 {}
N 680 340 680 370 {}
N 680 370 680 560 {}
N -140 340 -140 370 {}
N -140 370 -140 560 {}
N 20 340 20 370 {}
N 20 370 20 560 {}
N 1060 340 1060 370 {}
N 1060 370 1060 560 {}
N 840 340 840 370 {}
N 840 370 840 560 {}
N 840 140 840 -100 {}
N 840 170 920 170 {}
N 840 200 840 310 {}
N 840 250 1180 250 {}
N 1060 310 1060 290 {}
N 1060 290 1180 290 {}
N 1320 -830 1270 -830 {}
N 1270 -830 1270 -250 {}
N 1320 -350 1270 -350 {}
N 1320 -410 1270 -410 {}
N 1320 -470 1270 -470 {}
N 1320 -530 1270 -530 {}
N 1320 -590 1270 -590 {}
N 1320 -650 1270 -650 {}
N 1320 -710 1270 -710 {}
N 1320 -770 1270 -770 {}
N 1740 -830 1690 -830 {}
N 1690 -830 1690 -250 {}
N 1740 -350 1690 -350 {}
N 1740 -410 1690 -410 {}
N 1740 -470 1690 -470 {}
N 1740 -530 1690 -530 {}
N 1740 -590 1690 -590 {}
N 1740 -650 1690 -650 {}
N 1740 -710 1690 -710 {}
N 1740 -770 1690 -770 {}
N 1340 -320 1340 -300 {}
N 1340 -300 1680 -300 {}
N 1680 -300 1680 -860 {}
N 1680 -860 1760 -860 {}
N 1760 -320 1760 -250 {}
N 1760 -440 2120 -440 {}
N 1760 -740 2120 -740 {}
