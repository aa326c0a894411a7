v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -300 0 0 {name=p3 lab=IB}
C {devices/iopin.sym} -400 -250 0 0 {name=p4 lab=LX}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=VOUT}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=ARM}
C {devices/iopin.sym} -400 -100 0 0 {name=p7 lab=ZC}
C {devices/iopin.sym} -400 -50 0 0 {name=p8 lab=LXHI}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {L=4 bias mirror} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=PG}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=IB}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {100 nA keeps PG biased} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=PBZ}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=IB}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {L=16 for about 25 nA} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=PBZ}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=PBZ}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
T {detector bias} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VG}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 lab=IB}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {vout detector sink} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M6 L=1 W=120 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=VOUT}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l22 lab=PG}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l23 lab=PG}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=VOUT}
T {lvt pair for headroom, W=120 L=1 for offset} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=M7 L=1 W=120 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l25 lab=LX}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l26 lab=DN}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l27 lab=PG}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l28 lab=LX}
T {own well on LX} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M8 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l31 lab=ARMB}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l32 lab=VDD}
T {about 1 uA while armed} 2840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 L=2 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 lab=NB}
C {devices/lab_pin.sym} 20 430 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l35 lab=NB}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
T {unit sink} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M10 L=2 W=1 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l37 lab=PG}
C {devices/lab_pin.sym} 420 430 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 380 400 0 0 {name=l39 lab=NB}
C {devices/lab_pin.sym} 420 400 0 0 {name=l40 lab=VSS}
T {12 units, L=2 for gain} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M11 L=2 W=1 nf=1 mult=14 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l41 lab=DN}
C {devices/lab_pin.sym} 820 430 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 780 400 0 0 {name=l43 lab=NB}
C {devices/lab_pin.sym} 820 400 0 0 {name=l44 lab=VSS}
T {14 units against 12 set the early offset} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l45 lab=PG}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l46 lab=VOUT}
T {holds PG on fast LX edges} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l47 lab=DN}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l49 lab=ARMB}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l50 lab=VSS}
T {holds D low when disarmed} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 400 0 0 {name=M13 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l51 lab=VOUT}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l52 lab=VM1}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l53 lab=VM1}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l54 lab=VOUT}
T {lvt drop and M15 track the core} 2040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 400 0 0 {name=M14 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l55 lab=VM1}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l56 lab=VG}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l58 lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=M15 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l59 lab=VOKB}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l61 lab=VG}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l62 lab=VSS}
T {detector input} 2840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M16 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 20 830 0 0 {name=l64 lab=VOKB}
C {devices/lab_pin.sym} -20 800 0 0 {name=l65 lab=PBZ}
C {devices/lab_pin.sym} 20 800 0 0 {name=l66 lab=VDD}
T {25 nA pull-up} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M17 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l67 lab=LN}
C {devices/lab_pin.sym} 420 830 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 380 800 0 0 {name=l69 lab=LX}
C {devices/lab_pin.sym} 420 800 0 0 {name=l70 lab=VSS}
T {trips near 0.3 V} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M18 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 820 830 0 0 {name=l72 lab=LN}
C {devices/lab_pin.sym} 780 800 0 0 {name=l73 lab=PBZ}
C {devices/lab_pin.sym} 820 800 0 0 {name=l74 lab=VDD}
T {25 nA pull-up} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l75 lab=ARMB}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l77 lab=ARM}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l78 lab=VSS}
T {logic at minimum size} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l80 lab=ARMB}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l81 lab=ARM}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l82 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l83 lab=DB}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l85 lab=DN}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l86 lab=VSS}
T {D buffer} 2040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l88 lab=DB}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l89 lab=DN}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l90 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 770 0 0 {name=l91 lab=DD}
C {devices/lab_pin.sym} 2820 830 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l93 lab=DB}
C {devices/lab_pin.sym} 2820 800 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l96 lab=DD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l97 lab=DB}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l98 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M25 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l99 lab=VOK}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l101 lab=VOKB}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l102 lab=VSS}
T {L=1 limits crowbar on slow nodes} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M26 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l104 lab=VOK}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l105 lab=VOKB}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l106 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l107 lab=VOKN}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l109 lab=VOK}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l112 lab=VOKN}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l113 lab=VOK}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l114 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M29 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l115 lab=LNB}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l117 lab=LN}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=M30 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l120 lab=LNB}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l121 lab=LN}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l122 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 0 {name=l123 lab=LXLOW}
C {devices/lab_pin.sym} 2820 1230 0 0 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l125 lab=LNB}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l128 lab=LXLOW}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l129 lab=LNB}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l130 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l131 lab=LXHIB}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l132 lab=N1}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l133 lab=ARM}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l134 lab=VSS}
T {nand3} 440 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l135 lab=N1}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l136 lab=N2}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l137 lab=DD}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l139 lab=N2}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l141 lab=VOK}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1600 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l144 lab=LXHIB}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l145 lab=ARM}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l146 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l148 lab=LXHIB}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l149 lab=DD}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l150 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1600 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1570 0 0 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 2420 1630 0 0 {name=l152 lab=LXHIB}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l153 lab=VOK}
C {devices/lab_pin.sym} 2420 1600 0 0 {name=l154 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1600 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1570 0 0 {name=l155 lab=LXHI}
C {devices/lab_pin.sym} 2820 1630 0 0 {name=l156 lab=VSS}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l157 lab=LXHIB}
C {devices/lab_pin.sym} 2820 1600 0 0 {name=l158 lab=VSS}
T {output inverter} 2840 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M40 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l160 lab=LXHI}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l161 lab=LXHIB}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l162 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l163 lab=Y}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l164 lab=N3}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l165 lab=VOK}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l166 lab=VSS}
T {aoi22} 440 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l167 lab=N3}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l168 lab=VSS}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l169 lab=DB}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l170 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l171 lab=Y}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l172 lab=N4}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l173 lab=VOKN}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2000 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1970 0 0 {name=l175 lab=N4}
C {devices/lab_pin.sym} 1620 2030 0 0 {name=l176 lab=VSS}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l177 lab=LXLOW}
C {devices/lab_pin.sym} 1620 2000 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=M45 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1970 0 0 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 2020 2030 0 0 {name=l180 lab=N5}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l181 lab=VOK}
C {devices/lab_pin.sym} 2020 2000 0 0 {name=l182 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2000 0 0 {name=M46 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1970 0 0 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 2420 2030 0 0 {name=l184 lab=N5}
C {devices/lab_pin.sym} 2380 2000 0 0 {name=l185 lab=DB}
C {devices/lab_pin.sym} 2420 2000 0 0 {name=l186 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2000 0 0 {name=M47 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1970 0 0 {name=l187 lab=N5}
C {devices/lab_pin.sym} 2820 2030 0 0 {name=l188 lab=Y}
C {devices/lab_pin.sym} 2780 2000 0 0 {name=l189 lab=VOKN}
C {devices/lab_pin.sym} 2820 2000 0 0 {name=l190 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M48 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l191 lab=N5}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l192 lab=Y}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l193 lab=LXLOW}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l194 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l195 lab=ZC}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l196 lab=VSS}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l197 lab=ARMB}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l198 lab=VSS}
T {nor2 output} 440 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l199 lab=ZC}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l200 lab=VSS}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l201 lab=Y}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=M51 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l204 lab=N6}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l205 lab=ARMB}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l206 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2400 0 0 {name=M52 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 0 {name=l207 lab=N6}
C {devices/lab_pin.sym} 1620 2430 0 0 {name=l208 lab=ZC}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l209 lab=Y}
C {devices/lab_pin.sym} 1620 2400 0 0 {name=l210 lab=VDD}
C {devices/parax_cap.sym} -800 0 0 0 {name=Cw1 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -800 -10 0 0 {name=l211 lab=IB}
C {devices/parax_cap.sym} -800 100 0 0 {name=Cw2 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -800 90 0 0 {name=l212 lab=PBZ}
C {devices/parax_cap.sym} -800 200 0 0 {name=Cw3 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -800 190 0 0 {name=l213 lab=PG}
C {devices/parax_cap.sym} -800 300 0 0 {name=Cw4 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 290 0 0 {name=l214 lab=DN}
C {devices/parax_cap.sym} -800 400 0 0 {name=Cw5 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -800 390 0 0 {name=l215 lab=NB}
C {devices/parax_cap.sym} -800 500 0 0 {name=Cw6 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 490 0 0 {name=l216 lab=VG}
C {devices/parax_cap.sym} -800 600 0 0 {name=Cw7 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 590 0 0 {name=l217 lab=VM1}
C {devices/parax_cap.sym} -800 700 0 0 {name=Cw8 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 690 0 0 {name=l218 lab=VOKB}
C {devices/parax_cap.sym} -800 800 0 0 {name=Cw9 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 790 0 0 {name=l219 lab=LN}
C {devices/parax_cap.sym} -800 900 0 0 {name=Cw10 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} -800 890 0 0 {name=l220 lab=LX}
C {devices/parax_cap.sym} -800 1000 0 0 {name=Cw11 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} -800 990 0 0 {name=l221 lab=VOUT}
C {devices/parax_cap.sym} -800 1100 0 0 {name=Cw12 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 1090 0 0 {name=l222 lab=ARM}
C {devices/parax_cap.sym} -800 1200 0 0 {name=Cw13 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -800 1190 0 0 {name=l223 lab=ARMB}
C {devices/parax_cap.sym} -800 1300 0 0 {name=Cw14 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 1290 0 0 {name=l224 lab=DB}
C {devices/parax_cap.sym} -800 1400 0 0 {name=Cw15 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 1390 0 0 {name=l225 lab=DD}
C {devices/parax_cap.sym} -800 1500 0 0 {name=Cw16 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 1490 0 0 {name=l226 lab=VOK}
C {devices/parax_cap.sym} -800 1600 0 0 {name=Cw17 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 1590 0 0 {name=l227 lab=VOKN}
C {devices/parax_cap.sym} -800 1700 0 0 {name=Cw18 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 1690 0 0 {name=l228 lab=LNB}
C {devices/parax_cap.sym} -800 1800 0 0 {name=Cw19 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 1790 0 0 {name=l229 lab=LXLOW}
C {devices/parax_cap.sym} -800 1900 0 0 {name=Cw20 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} -800 1890 0 0 {name=l230 lab=N1}
C {devices/parax_cap.sym} -800 2000 0 0 {name=Cw21 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} -800 1990 0 0 {name=l231 lab=N2}
C {devices/parax_cap.sym} -800 2100 0 0 {name=Cw22 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 2090 0 0 {name=l232 lab=LXHIB}
C {devices/parax_cap.sym} -800 2200 0 0 {name=Cw23 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 2190 0 0 {name=l233 lab=LXHI}
C {devices/parax_cap.sym} -800 2300 0 0 {name=Cw24 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 2290 0 0 {name=l234 lab=Y}
C {devices/parax_cap.sym} -800 2400 0 0 {name=Cw25 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} -800 2390 0 0 {name=l235 lab=N3}
C {devices/parax_cap.sym} -800 2500 0 0 {name=Cw26 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} -800 2490 0 0 {name=l236 lab=N4}
C {devices/parax_cap.sym} -800 2600 0 0 {name=Cw27 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} -800 2590 0 0 {name=l237 lab=N5}
C {devices/parax_cap.sym} -800 2700 0 0 {name=Cw28 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} -800 2690 0 0 {name=l238 lab=N6}
C {devices/parax_cap.sym} -800 2800 0 0 {name=Cw29 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 2790 0 0 {name=l239 lab=ZC}
