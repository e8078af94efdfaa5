v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} -40 -650 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {iref switch, pmos as shift sits near 1.4 v} -10 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -380 0 1 {name=M2 L=0.5 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail mirror unit, carries iref} 180 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -380 0 0 {name=M3 L=0.5 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1:1 copy into the pmos bias, from nf to keep the diode out of the otas} 390 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -680 0 1 {name=M4 L=0.35 W=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pmos unit, 10 ua, small gate for a fast start} 650 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -680 0 0 {name=M5 L=0.35 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {half unit, 6 ua} 930 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -380 0 0 {name=M6 L=0.5 W=14 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {nmos unit, vdsat 0.06 v} 930 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=M7 L=0.5 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {detector, same as the tail unit} 230 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M8 L=6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.4 to 2.5 ua, trips 90 mv below the final nb} 30 -70 0 0 0.2 0.2 {}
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
T {the boost runs from enable until nb is about 90 mv short of its final value, and the window's follower settles the rest} -340 -200 0 0 0.3 0.3 {}
T {vtref = vdd/9 and vctref = 7/18 vdd, and the string stays on when en is low} 1300 -950 0 0 0.3 0.3 {}
C {iopin.sym} -340 -760 0 1 {name=p1 lab=iref}
C {ipin.sym} -340 170 0 0 {name=p2 lab=en}
C {opin.sym} 1180 -680 0 0 {name=p3 lab=nb}
C {opin.sym} 1180 -740 0 0 {name=p12 lab=nf}
C {opin.sym} 1180 -800 0 0 {name=p13 lab=win}
C {opin.sym} 1180 -860 0 0 {name=p14 lab=winb}
C {opin.sym} 2120 -440 0 0 {name=p4 lab=vtref}
C {opin.sym} 2120 -740 0 0 {name=p5 lab=vctref}
C {opin.sym} 1180 -620 0 0 {name=p6 lab=ib1}
C {opin.sym} 1180 -560 0 0 {name=p7 lab=ib2}
C {iopin.sym} 1180 290 0 0 {name=p8 lab=vg}
C {iopin.sym} 1180 250 0 0 {name=p9 lab=vgpa}
C {iopin.sym} -420 -880 0 1 {name=p10 lab=vdd}
C {iopin.sym} -420 560 0 1 {name=p11 lab=vss}
C {lab_pin.sym} -240 -670 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -60 -650 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 60 -650 0 1 {name=l3 lab=vdd}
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
N 40 -560 160 -560 {}
N 160 -650 160 -500 {}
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
N 300 -380 340 -380 {}
C {lab_pin.sym} 300 -380 0 0 {name=l200 lab=nf}
N 230 -380 230 -420 {}
N 160 -410 160 -440 {}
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
N 1760 -440 1820 -440 {}
N 1760 -740 1820 -740 {}
C {lab_pin.sym} -20 -560 0 0 {name=l101 lab=shift}
C {lab_pin.sym} 160 -440 0 1 {name=l102 lab=diode}
C {lab_pin.sym} 230 -420 0 1 {name=l103 lab=nb}
C {lab_pin.sym} 1820 -440 0 1 {name=l104 lab=vtref_tap}
C {lab_pin.sym} 1820 -740 0 1 {name=l105 lab=vctref_tap}
T {while the window is closed the follower drives nb from the diode's drain, and the diode carries exactly iref} -1740 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1700 800 0 0 {name=M25 L=0.5 W=3.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N -1680 770 -1680 750 {}
C {lab_pin.sym} -1680 750 0 1 {name=l106 lab=shift}
N -1720 800 -1740 800 {}
C {lab_pin.sym} -1740 800 0 0 {name=l107 lab=shift}
N -1680 830 -1680 850 {}
C {lab_pin.sym} -1680 850 0 1 {name=l108 lab=diode}
N -1680 800 -1660 800 {}
C {lab_pin.sym} -1660 800 0 1 {name=l109 lab=vss}
T {level shift, 10 ua} -1640 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1300 800 0 0 {name=M26 L=0.5 W=35 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N -1280 770 -1280 750 {}
C {lab_pin.sym} -1280 750 0 1 {name=l110 lab=follow}
N -1320 800 -1340 800 {}
C {lab_pin.sym} -1340 800 0 0 {name=l111 lab=shift}
N -1280 830 -1280 850 {}
C {lab_pin.sym} -1280 850 0 1 {name=l112 lab=nb}
N -1280 800 -1260 800 {}
C {lab_pin.sym} -1260 800 0 1 {name=l113 lab=vss}
T {follower, ten shift units at 100 ua, so diode sits at nb} -1240 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 1000 0 0 {name=M27 L=0.5 W=35 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
N -880 970 -880 950 {}
C {lab_pin.sym} -880 950 0 1 {name=l114 lab=sink}
N -920 1000 -940 1000 {}
C {lab_pin.sym} -940 1000 0 0 {name=l115 lab=nb}
N -880 1030 -880 1050 {}
C {lab_pin.sym} -880 1050 0 1 {name=l116 lab=vss}
N -880 1000 -860 1000 {}
C {lab_pin.sym} -860 1000 0 1 {name=l117 lab=vss}
T {ten tail units, 100 ua, to settle the 47 pf on nb before the window opens} -840 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 800 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -880 770 -880 750 {}
C {lab_pin.sym} -880 750 0 1 {name=l118 lab=nb}
N -920 800 -940 800 {}
C {lab_pin.sym} -940 800 0 0 {name=l119 lab=drive}
N -880 830 -880 850 {}
C {lab_pin.sym} -880 850 0 1 {name=l120 lab=sink}
N -880 800 -860 800 {}
C {lab_pin.sym} -860 800 0 1 {name=l121 lab=vss}
T {sink switch} -840 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1700 1000 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1680 970 -1680 950 {}
C {lab_pin.sym} -1680 950 0 1 {name=l122 lab=diode}
N -1720 1000 -1740 1000 {}
C {lab_pin.sym} -1740 1000 0 0 {name=l123 lab=driveb}
N -1680 1030 -1680 1050 {}
C {lab_pin.sym} -1680 1050 0 1 {name=l124 lab=nb}
N -1680 1000 -1660 1000 {}
C {lab_pin.sym} -1660 1000 0 1 {name=l125 lab=vss}
T {diode connection once the follower is off} -1640 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 550 0 0 {name=M41 L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1280 520 -1280 540 {}
C {lab_pin.sym} -1280 540 0 1 {name=l126 lab=feed}
N -1320 550 -1340 550 {}
C {lab_pin.sym} -1340 550 0 0 {name=l127 lab=driveb}
N -1280 580 -1280 560 {}
C {lab_pin.sym} -1280 560 0 1 {name=l128 lab=follow}
N -1280 550 -1260 550 {}
C {lab_pin.sym} -1260 550 0 1 {name=l129 lab=vdd}
T {follower supply, long so that its leakage when hot stays out of the diode once the window has opened} -1240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 350 0 0 {name=M46 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1280 320 -1280 340 {}
C {lab_pin.sym} -1280 340 0 1 {name=l130 lab=vdd}
N -1320 350 -1340 350 {}
C {lab_pin.sym} -1340 350 0 0 {name=l131 lab=enb}
N -1280 380 -1280 360 {}
C {lab_pin.sym} -1280 360 0 1 {name=l132 lab=feed}
N -1280 350 -1260 350 {}
C {lab_pin.sym} -1260 350 0 1 {name=l133 lab=vdd}
T {no follower current while disabled} -1240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1700 550 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1680 520 -1680 500 {}
C {lab_pin.sym} -1680 500 0 1 {name=l134 lab=vdd}
N -1720 550 -1740 550 {}
C {lab_pin.sym} -1740 550 0 0 {name=l135 lab=enb}
N -1680 580 -1680 600 {}
C {lab_pin.sym} -1680 600 0 1 {name=l136 lab=shift}
N -1680 550 -1660 550 {}
C {lab_pin.sym} -1660 550 0 1 {name=l137 lab=vss}
T {holds shift a vt under vdd, near its final value} -1640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 600 0 0 {name=R20 W=0.35 L=30 model=res_high_po spiceprefix=X}
N -500 570 -500 550 {}
C {lab_pin.sym} -500 550 0 1 {name=l138 lab=shift}
N -500 630 -500 650 {}
C {lab_pin.sym} -500 650 0 1 {name=l139 lab=comp}
N -520 600 -500 600 {}
C {lab_pin.sym} -500 600 0 0 {name=l140 lab=vss}
T {30 kohm, zero near the follower pole} -440 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 800 0 0 {name=C2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -500 770 -500 750 {}
C {lab_pin.sym} -500 750 0 1 {name=l141 lab=comp}
N -500 830 -500 850 {}
C {lab_pin.sym} -500 850 0 1 {name=l142 lab=vss}
T {0.8 pf, 60 deg or more with 43 pf and 4 x the mirror's gates} -440 810 0 0 0.2 0.2 {}
T {nf follows nb through the switches until the window opens, and then through a 5.5 khz pole} 1260 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1300 800 0 0 {name=R19 W=0.35 L=600 model=res_high_po spiceprefix=X}
N 1300 770 1300 750 {}
C {lab_pin.sym} 1300 750 0 1 {name=l143 lab=nb}
N 1300 830 1300 850 {}
C {lab_pin.sym} 1300 850 0 1 {name=l144 lab=nf}
N 1280 800 1300 800 {}
C {lab_pin.sym} 1300 800 0 0 {name=l145 lab=vss}
T {600 kohm, at 2.5 mhz its noise on nf is 40 db under the diode's on nb} 1360 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1050 0 0 {name=C1 W=30 L=30 MF=24 model=cap_mim_m3_1 spiceprefix=X}
N 1300 1020 1300 1000 {}
C {lab_pin.sym} 1300 1000 0 1 {name=l146 lab=nf}
N 1300 1080 1300 1100 {}
C {lab_pin.sym} 1300 1100 0 1 {name=l147 lab=vss}
T {43 pf, so the mirror's gate charge as the tank settles moves nf little} 1360 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 800 0 0 {name=M30 L=0.15 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1820 770 1820 750 {}
C {lab_pin.sym} 1820 750 0 1 {name=l148 lab=nb}
N 1780 800 1760 800 {}
C {lab_pin.sym} 1760 800 0 0 {name=l149 lab=win}
N 1820 830 1820 850 {}
C {lab_pin.sym} 1820 850 0 1 {name=l150 lab=nf}
N 1820 800 1840 800 {}
C {lab_pin.sym} 1840 800 0 1 {name=l151 lab=vss}
T {lvt, 50 ohm, so the mirror's gate current during the start leaves nf within 0.3 mv of nb} 1860 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1050 0 0 {name=M31 L=0.15 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1820 1020 1820 1040 {}
C {lab_pin.sym} 1820 1040 0 1 {name=l152 lab=nb}
N 1780 1050 1760 1050 {}
C {lab_pin.sym} 1760 1050 0 0 {name=l153 lab=winb}
N 1820 1080 1820 1060 {}
C {lab_pin.sym} 1820 1060 0 1 {name=l154 lab=nf}
N 1820 1050 1840 1050 {}
C {lab_pin.sym} 1840 1050 0 1 {name=l155 lab=vdd}
T {wide, cancels the nmos charge} 1860 1060 0 0 0.2 0.2 {}
T {from enable a resistor charges the timer, and the window opens when the first of three inverters trips; the follower hands over some 20 ns later} -440 1450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1350 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -380 1320 -380 1340 {}
C {lab_pin.sym} -380 1340 0 1 {name=l156 lab=vdd}
N -420 1350 -440 1350 {}
C {lab_pin.sym} -440 1350 0 0 {name=l157 lab=enb}
N -380 1380 -380 1360 {}
C {lab_pin.sym} -380 1360 0 1 {name=l158 lab=charge}
N -380 1350 -360 1350 {}
C {lab_pin.sym} -360 1350 0 1 {name=l159 lab=vdd}
T {no current while disabled} -340 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 1540 0 0 {name=R24 W=0.35 L=285 model=res_high_po spiceprefix=X}
N -400 1510 -400 1490 {}
C {lab_pin.sym} -400 1490 0 1 {name=l160 lab=charge}
N -400 1570 -400 1590 {}
C {lab_pin.sym} -400 1590 0 1 {name=l161 lab=timer}
N -420 1540 -400 1540 {}
C {lab_pin.sym} -400 1540 0 0 {name=l162 lab=vss}
T {285 kohm} -340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1800 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -380 1770 -380 1750 {}
C {lab_pin.sym} -380 1750 0 1 {name=l163 lab=timer}
N -420 1800 -440 1800 {}
C {lab_pin.sym} -440 1800 0 0 {name=l164 lab=enb}
N -380 1830 -380 1850 {}
C {lab_pin.sym} -380 1850 0 1 {name=l165 lab=vss}
N -380 1800 -360 1800 {}
C {lab_pin.sym} -360 1800 0 1 {name=l166 lab=vss}
T {empties the timer while disabled} -340 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 1700 0 0 {name=C3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -100 1670 -100 1650 {}
C {lab_pin.sym} -100 1650 0 1 {name=l167 lab=timer}
N -100 1730 -100 1750 {}
C {lab_pin.sym} -100 1750 0 1 {name=l168 lab=vss}
T {1.8 pf, opens 300 to 435 ns after enable, once the tank has settled} -40 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1540 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 920 1510 920 1530 {}
C {lab_pin.sym} 920 1530 0 1 {name=l169 lab=vdd}
N 880 1540 860 1540 {}
C {lab_pin.sym} 860 1540 0 0 {name=l170 lab=timed}
N 920 1570 920 1550 {}
C {lab_pin.sym} 920 1550 0 1 {name=l171 lab=win}
N 920 1540 940 1540 {}
C {lab_pin.sym} 940 1540 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=M35 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 920 1770 920 1750 {}
C {lab_pin.sym} 920 1750 0 1 {name=l173 lab=win}
N 880 1800 860 1800 {}
C {lab_pin.sym} 860 1800 0 0 {name=l174 lab=timed}
N 920 1830 920 1850 {}
C {lab_pin.sym} 920 1850 0 1 {name=l175 lab=vss}
N 920 1800 940 1800 {}
C {lab_pin.sym} 940 1800 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1540 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1220 1510 1220 1530 {}
C {lab_pin.sym} 1220 1530 0 1 {name=l177 lab=vdd}
N 1180 1540 1160 1540 {}
C {lab_pin.sym} 1160 1540 0 0 {name=l178 lab=win}
N 1220 1570 1220 1550 {}
C {lab_pin.sym} 1220 1550 0 1 {name=l179 lab=winb}
N 1220 1540 1240 1540 {}
C {lab_pin.sym} 1240 1540 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M37 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1220 1770 1220 1750 {}
C {lab_pin.sym} 1220 1750 0 1 {name=l181 lab=winb}
N 1180 1800 1160 1800 {}
C {lab_pin.sym} 1160 1800 0 0 {name=l182 lab=win}
N 1220 1830 1220 1850 {}
C {lab_pin.sym} 1220 1850 0 1 {name=l183 lab=vss}
N 1220 1800 1240 1800 {}
C {lab_pin.sym} 1240 1800 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1540 0 0 {name=R23 W=0.35 L=200 model=res_high_po spiceprefix=X}
N 1600 1510 1600 1490 {}
C {lab_pin.sym} 1600 1490 0 1 {name=l185 lab=win}
N 1600 1570 1600 1590 {}
C {lab_pin.sym} 1600 1590 0 1 {name=l186 lab=delay}
N 1580 1540 1600 1540 {}
C {lab_pin.sym} 1600 1540 0 0 {name=l187 lab=vss}
T {200 kohm} 1660 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1800 0 0 {name=C6 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1600 1770 1600 1750 {}
C {lab_pin.sym} 1600 1750 0 1 {name=l188 lab=delay}
N 1600 1830 1600 1850 {}
C {lab_pin.sym} 1600 1850 0 1 {name=l189 lab=vss}
T {the follower stays on until nf is parted from nb} 1660 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1540 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2020 1510 2020 1530 {}
C {lab_pin.sym} 2020 1530 0 1 {name=l190 lab=vdd}
N 1980 1540 1960 1540 {}
C {lab_pin.sym} 1960 1540 0 0 {name=l191 lab=delay}
N 2020 1570 2020 1550 {}
C {lab_pin.sym} 2020 1550 0 1 {name=l192 lab=driveb}
N 2020 1540 2040 1540 {}
C {lab_pin.sym} 2040 1540 0 1 {name=l193 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=M43 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2020 1770 2020 1750 {}
C {lab_pin.sym} 2020 1750 0 1 {name=l194 lab=driveb}
N 1980 1800 1960 1800 {}
C {lab_pin.sym} 1960 1800 0 0 {name=l195 lab=delay}
N 2020 1830 2020 1850 {}
C {lab_pin.sym} 2020 1850 0 1 {name=l196 lab=vss}
N 2020 1800 2040 1800 {}
C {lab_pin.sym} 2040 1800 0 1 {name=l197 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1540 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2320 1510 2320 1530 {}
C {lab_pin.sym} 2320 1530 0 1 {name=l198 lab=vdd}
N 2280 1540 2260 1540 {}
C {lab_pin.sym} 2260 1540 0 0 {name=l199 lab=driveb}
N 2320 1570 2320 1550 {}
C {lab_pin.sym} 2320 1550 0 1 {name=l200 lab=drive}
N 2320 1540 2340 1540 {}
C {lab_pin.sym} 2340 1540 0 1 {name=l201 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1800 0 0 {name=M45 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2320 1770 2320 1750 {}
C {lab_pin.sym} 2320 1750 0 1 {name=l202 lab=drive}
N 2280 1800 2260 1800 {}
C {lab_pin.sym} 2260 1800 0 0 {name=l203 lab=driveb}
N 2320 1830 2320 1850 {}
C {lab_pin.sym} 2320 1850 0 1 {name=l204 lab=vss}
N 2320 1800 2340 1800 {}
C {lab_pin.sym} 2340 1800 0 1 {name=l205 lab=vss}
T {tap filters, shorted while the window is closed} 2360 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -400 0 0 {name=R21 W=0.35 L=1200 model=res_high_po spiceprefix=X}
N 2400 -430 2400 -450 {}
C {lab_pin.sym} 2400 -450 0 1 {name=l206 lab=vtref_tap}
N 2400 -370 2400 -350 {}
C {lab_pin.sym} 2400 -350 0 1 {name=l207 lab=vtref}
N 2380 -400 2400 -400 {}
C {lab_pin.sym} 2400 -400 0 0 {name=l208 lab=vss}
T {1.2 Mohm} 2460 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -150 0 0 {name=C4 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2400 -180 2400 -200 {}
C {lab_pin.sym} 2400 -200 0 1 {name=l209 lab=vtref}
N 2400 -120 2400 -100 {}
C {lab_pin.sym} 2400 -100 0 1 {name=l210 lab=vss}
T {5 pf, 26 khz with the string} 2460 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -400 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2820 -430 2820 -450 {}
C {lab_pin.sym} 2820 -450 0 1 {name=l211 lab=vtref_tap}
N 2780 -400 2760 -400 {}
C {lab_pin.sym} 2760 -400 0 0 {name=l212 lab=win}
N 2820 -370 2820 -350 {}
C {lab_pin.sym} 2820 -350 0 1 {name=l213 lab=vtref}
N 2820 -400 2840 -400 {}
C {lab_pin.sym} 2840 -400 0 1 {name=l214 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 -900 0 0 {name=R22 W=0.35 L=1200 model=res_high_po spiceprefix=X}
N 2400 -930 2400 -950 {}
C {lab_pin.sym} 2400 -950 0 1 {name=l215 lab=vctref_tap}
N 2400 -870 2400 -850 {}
C {lab_pin.sym} 2400 -850 0 1 {name=l216 lab=vctref}
N 2380 -900 2400 -900 {}
C {lab_pin.sym} 2400 -900 0 0 {name=l217 lab=vss}
T {1.2 Mohm} 2460 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -650 0 0 {name=C5 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2400 -680 2400 -700 {}
C {lab_pin.sym} 2400 -700 0 1 {name=l218 lab=vctref}
N 2400 -620 2400 -600 {}
C {lab_pin.sym} 2400 -600 0 1 {name=l219 lab=vss}
T {5 pf, 25 khz with the string} 2460 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -900 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2820 -930 2820 -950 {}
C {lab_pin.sym} 2820 -950 0 1 {name=l220 lab=vctref_tap}
N 2780 -900 2760 -900 {}
C {lab_pin.sym} 2760 -900 0 0 {name=l221 lab=win}
N 2820 -870 2820 -850 {}
C {lab_pin.sym} 2820 -850 0 1 {name=l222 lab=vctref}
N 2820 -900 2840 -900 {}
C {lab_pin.sym} 2840 -900 0 1 {name=l223 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1540 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 320 1510 320 1530 {}
C {lab_pin.sym} 320 1530 0 1 {name=l224 lab=vdd}
N 280 1540 260 1540 {}
C {lab_pin.sym} 260 1540 0 0 {name=l225 lab=timer}
N 320 1570 320 1550 {}
C {lab_pin.sym} 320 1550 0 1 {name=l226 lab=timerb}
N 320 1540 340 1540 {}
C {lab_pin.sym} 340 1540 0 1 {name=l227 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=M49 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 1770 320 1750 {}
C {lab_pin.sym} 320 1750 0 1 {name=l228 lab=timerb}
N 280 1800 260 1800 {}
C {lab_pin.sym} 260 1800 0 0 {name=l229 lab=timer}
N 320 1830 320 1850 {}
C {lab_pin.sym} 320 1850 0 1 {name=l230 lab=vss}
N 320 1800 340 1800 {}
C {lab_pin.sym} 340 1800 0 1 {name=l231 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1540 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 620 1510 620 1530 {}
C {lab_pin.sym} 620 1530 0 1 {name=l232 lab=vdd}
N 580 1540 560 1540 {}
C {lab_pin.sym} 560 1540 0 0 {name=l233 lab=timerb}
N 620 1570 620 1550 {}
C {lab_pin.sym} 620 1550 0 1 {name=l234 lab=timed}
N 620 1540 640 1540 {}
C {lab_pin.sym} 640 1540 0 1 {name=l235 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=M51 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 1770 620 1750 {}
C {lab_pin.sym} 620 1750 0 1 {name=l236 lab=timed}
N 580 1800 560 1800 {}
C {lab_pin.sym} 560 1800 0 0 {name=l237 lab=timerb}
N 620 1830 620 1850 {}
C {lab_pin.sym} 620 1850 0 1 {name=l238 lab=vss}
N 620 1800 640 1800 {}
C {lab_pin.sym} 640 1800 0 1 {name=l239 lab=vss}
T {two more inverters sharpen the edge on win, so nf is let go at one instant and not over 100 ns of a slow ramp} 240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1700 1200 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1680 1170 -1680 1150 {}
C {lab_pin.sym} -1680 1150 0 1 {name=l240 lab=diode}
N -1720 1200 -1740 1200 {}
C {lab_pin.sym} -1740 1200 0 0 {name=l241 lab=kc}
N -1680 1230 -1680 1250 {}
C {lab_pin.sym} -1680 1250 0 1 {name=l242 lab=nb}
N -1680 1200 -1660 1200 {}
C {lab_pin.sym} -1660 1200 0 1 {name=l243 lab=vss}
T {diode connection during the kick, so shift cannot wind up toward vdd while nb is low} -1640 1210 0 0 0.2 0.2 {}
