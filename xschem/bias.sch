v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the boost runs from enable until nb is about 90 mv short of its final value, and then leaves nb to iref} 0 -240 0 0 0.3 0.3 {}
T {vtref = vdd/9 and vctref = 7/18 vdd, and the string stays on when en is low} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=iref}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {iref switch, 20 mv at 10 ua} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.5 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=nb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {tail mirror unit, carries iref} 340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.5 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=ib1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {1:1 copy into the pmos bias} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.35 W=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ib1}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=ib1}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {pmos unit, 10 ua, small gate for a fast start} 1140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M5 L=0.35 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=ib1}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=ib2}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vdd}
T {half unit, 6 ua} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=M6 L=0.5 W=14 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l21 lab=ib2}
C {lab_pin.sym} 380 260 0 0 {name=l22 lab=ib2}
C {lab_pin.sym} 420 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 260 0 1 {name=l24 lab=vss}
T {nmos unit, vdsat 0.06 v} 340 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=M7 L=0.5 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l25 lab=kd}
C {lab_pin.sym} 780 260 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 820 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 820 260 0 1 {name=l28 lab=vss}
T {detector, same as the tail unit} 740 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M8 L=6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 260 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 1220 290 0 1 {name=l31 lab=kd}
C {lab_pin.sym} 1220 260 0 1 {name=l32 lab=vdd}
T {1.4 to 2.5 ua, trips 90 mv below the final nb} 1140 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=kd}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=kb}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=vdd}
T {detector inverter} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l37 lab=kb}
C {lab_pin.sym} 380 520 0 0 {name=l38 lab=kd}
C {lab_pin.sym} 420 550 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 520 0 1 {name=l40 lab=vss}
T {detector inverter} 340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 520 0 0 {name=M11 L=0.5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 780 520 0 0 {name=l42 lab=kb}
C {lab_pin.sym} 820 550 0 1 {name=l43 lab=nb}
C {lab_pin.sym} 820 520 0 1 {name=l44 lab=vdd}
T {90 to 170 ua into nb} 740 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=M12 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l45 lab=ib1}
C {lab_pin.sym} 1180 520 0 0 {name=l46 lab=kd}
C {lab_pin.sym} 1220 550 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=l48 lab=vss}
T {pulls ib1 off the rail} 1140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=kb}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=kc}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=vdd}
T {boost buffer} -60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l53 lab=kc}
C {lab_pin.sym} 380 780 0 0 {name=l54 lab=kb}
C {lab_pin.sym} 420 810 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 780 0 1 {name=l56 lab=vss}
T {boost buffer} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 780 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 780 780 0 0 {name=l58 lab=kc}
C {lab_pin.sym} 820 810 0 1 {name=l59 lab=vgpa}
C {lab_pin.sym} 820 780 0 1 {name=l60 lab=vss}
T {vgpa pre-charge, stops a vt below vdd} 740 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 780 0 0 {name=l62 lab=en}
C {lab_pin.sym} 1220 810 0 1 {name=l63 lab=enb}
C {lab_pin.sym} 1220 780 0 1 {name=l64 lab=vdd}
T {enable inverter} 1140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l65 lab=enb}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=en}
C {lab_pin.sym} 20 1070 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l68 lab=vss}
T {enable inverter} -60 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1040 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l69 lab=iref}
C {lab_pin.sym} 380 1040 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 420 1070 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 420 1040 0 1 {name=l72 lab=vss}
T {sinks iref when off} 340 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1040 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l73 lab=nb}
C {lab_pin.sym} 780 1040 0 0 {name=l74 lab=enb}
C {lab_pin.sym} 820 1070 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 820 1040 0 1 {name=l76 lab=vss}
T {off} 740 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l77 lab=kd}
C {lab_pin.sym} 1180 1040 0 0 {name=l78 lab=enb}
C {lab_pin.sym} 1220 1070 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1220 1040 0 1 {name=l80 lab=vss}
T {off, holds the boost off} 1140 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=en}
C {lab_pin.sym} 20 1330 0 1 {name=l83 lab=ib1}
C {lab_pin.sym} 20 1300 0 1 {name=l84 lab=vdd}
T {off} -60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l85 lab=ib2}
C {lab_pin.sym} 380 1300 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 420 1330 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 420 1300 0 1 {name=l88 lab=vss}
T {off} 340 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l89 lab=vg}
C {lab_pin.sym} 780 1300 0 0 {name=l90 lab=enb}
C {lab_pin.sym} 820 1330 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 820 1300 0 1 {name=l92 lab=vss}
T {off} 740 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l93 lab=vgpa}
C {lab_pin.sym} 1180 1300 0 0 {name=l94 lab=enb}
C {lab_pin.sym} 1220 1330 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1220 1300 0 1 {name=l96 lab=vss}
T {off} 1140 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1560 0 0 {name=R1 W=1 L=56 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 1530 0 1 {name=l97 lab=r1}
C {lab_pin.sym} 0 1590 0 1 {name=l98 lab=vss}
C {lab_pin.sym} -20 1560 0 0 {name=l99 lab=vss}
T {20 kohm unit, equal units for the ratio} -60 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1560 0 0 {name=R2 W=1 L=56 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 400 1530 0 1 {name=l100 lab=vtref}
C {lab_pin.sym} 400 1590 0 1 {name=l101 lab=r1}
C {lab_pin.sym} 380 1560 0 0 {name=l102 lab=vss}
T {20 kohm unit, equal units for the ratio} 340 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1560 0 0 {name=R3 W=1 L=56 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 800 1530 0 1 {name=l103 lab=r3}
C {lab_pin.sym} 800 1590 0 1 {name=l104 lab=vtref}
C {lab_pin.sym} 780 1560 0 0 {name=l105 lab=vss}
T {20 kohm unit, equal units for the ratio} 740 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1560 0 0 {name=R4 W=1 L=56 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1200 1530 0 1 {name=l106 lab=r4}
C {lab_pin.sym} 1200 1590 0 1 {name=l107 lab=r3}
C {lab_pin.sym} 1180 1560 0 0 {name=l108 lab=vss}
T {20 kohm unit, equal units for the ratio} 1140 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1820 0 0 {name=R5 W=1 L=56 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 1790 0 1 {name=l109 lab=r5}
C {lab_pin.sym} 0 1850 0 1 {name=l110 lab=r4}
C {lab_pin.sym} -20 1820 0 0 {name=l111 lab=vss}
T {20 kohm unit, equal units for the ratio} -60 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1820 0 0 {name=R6 W=1 L=56 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 400 1790 0 1 {name=l112 lab=r6}
C {lab_pin.sym} 400 1850 0 1 {name=l113 lab=r5}
C {lab_pin.sym} 380 1820 0 0 {name=l114 lab=vss}
T {20 kohm unit, equal units for the ratio} 340 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1820 0 0 {name=R7 W=1 L=56 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 800 1790 0 1 {name=l115 lab=vctref}
C {lab_pin.sym} 800 1850 0 1 {name=l116 lab=r6}
C {lab_pin.sym} 780 1820 0 0 {name=l117 lab=vss}
T {20 kohm unit, equal units for the ratio} 740 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1820 0 0 {name=R8 W=1 L=56 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1200 1790 0 1 {name=l118 lab=r8}
C {lab_pin.sym} 1200 1850 0 1 {name=l119 lab=vctref}
C {lab_pin.sym} 1180 1820 0 0 {name=l120 lab=vss}
T {20 kohm unit, equal units for the ratio} 1140 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2080 0 0 {name=R9 W=1 L=56 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 2050 0 1 {name=l121 lab=r9}
C {lab_pin.sym} 0 2110 0 1 {name=l122 lab=r8}
C {lab_pin.sym} -20 2080 0 0 {name=l123 lab=vss}
T {20 kohm unit, equal units for the ratio} -60 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2080 0 0 {name=R10 W=1 L=56 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 400 2050 0 1 {name=l124 lab=r10}
C {lab_pin.sym} 400 2110 0 1 {name=l125 lab=r9}
C {lab_pin.sym} 380 2080 0 0 {name=l126 lab=vss}
T {20 kohm unit, equal units for the ratio} 340 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2080 0 0 {name=R11 W=1 L=56 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 800 2050 0 1 {name=l127 lab=r11}
C {lab_pin.sym} 800 2110 0 1 {name=l128 lab=r10}
C {lab_pin.sym} 780 2080 0 0 {name=l129 lab=vss}
T {20 kohm unit, equal units for the ratio} 740 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2080 0 0 {name=R12 W=1 L=56 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1200 2050 0 1 {name=l130 lab=r12}
C {lab_pin.sym} 1200 2110 0 1 {name=l131 lab=r11}
C {lab_pin.sym} 1180 2080 0 0 {name=l132 lab=vss}
T {20 kohm unit, equal units for the ratio} 1140 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2340 0 0 {name=R13 W=1 L=56 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 2310 0 1 {name=l133 lab=r13}
C {lab_pin.sym} 0 2370 0 1 {name=l134 lab=r12}
C {lab_pin.sym} -20 2340 0 0 {name=l135 lab=vss}
T {20 kohm unit, equal units for the ratio} -60 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2340 0 0 {name=R14 W=1 L=56 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 400 2310 0 1 {name=l136 lab=r14}
C {lab_pin.sym} 400 2370 0 1 {name=l137 lab=r13}
C {lab_pin.sym} 380 2340 0 0 {name=l138 lab=vss}
T {20 kohm unit, equal units for the ratio} 340 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2340 0 0 {name=R15 W=1 L=56 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 800 2310 0 1 {name=l139 lab=r15}
C {lab_pin.sym} 800 2370 0 1 {name=l140 lab=r14}
C {lab_pin.sym} 780 2340 0 0 {name=l141 lab=vss}
T {20 kohm unit, equal units for the ratio} 740 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2340 0 0 {name=R16 W=1 L=56 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1200 2310 0 1 {name=l142 lab=r16}
C {lab_pin.sym} 1200 2370 0 1 {name=l143 lab=r15}
C {lab_pin.sym} 1180 2340 0 0 {name=l144 lab=vss}
T {20 kohm unit, equal units for the ratio} 1140 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2600 0 0 {name=R17 W=1 L=56 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 2570 0 1 {name=l145 lab=r17}
C {lab_pin.sym} 0 2630 0 1 {name=l146 lab=r16}
C {lab_pin.sym} -20 2600 0 0 {name=l147 lab=vss}
T {20 kohm unit, equal units for the ratio} -60 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2600 0 0 {name=R18 W=1 L=56 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 400 2570 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 400 2630 0 1 {name=l149 lab=r17}
C {lab_pin.sym} 380 2600 0 0 {name=l150 lab=vss}
T {20 kohm unit, equal units for the ratio} 340 2660 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 20 0 0 {name=p2 lab=en}
C {opin.sym} -400 40 0 0 {name=p3 lab=nb}
C {opin.sym} -400 60 0 0 {name=p4 lab=vtref}
C {opin.sym} -400 80 0 0 {name=p5 lab=vctref}
C {opin.sym} -400 100 0 0 {name=p6 lab=ib1}
C {opin.sym} -400 120 0 0 {name=p7 lab=ib2}
C {iopin.sym} -400 140 0 0 {name=p8 lab=vg}
C {iopin.sym} -400 160 0 0 {name=p9 lab=vgpa}
C {iopin.sym} -400 180 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p11 lab=vss}
