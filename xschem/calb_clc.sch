v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -300 0 0 {name=p3 lab=IB}
C {devices/iopin.sym} -400 -250 0 0 {name=p4 lab=CS}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=CSN}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=CLC_ON}
C {devices/iopin.sym} -400 -100 0 0 {name=p7 lab=ILIM}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {L=8 bias mirror} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=PB}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=IB}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {100 nA into pfet bias} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=PB}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {pfet unit W=2 L=8 for ratio accuracy} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=GC}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=PB}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
T {100 nA reference branch} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M32 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=GC}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l18 lab=G}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 lab=GC}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {cascode bias at 1.6 uA} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M5 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=G}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l22 lab=CSREF}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l23 lab=G}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
T {nfet unit W=4 L=4} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l25 lab=CSREF}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l26 lab=CSN}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l27 lab=VSS}
T {unit of the bias core resistor} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M25 L=4 W=4 nf=1 mult=15 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l28 lab=GX}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l29 lab=CSREF}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l30 lab=G}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l31 lab=VSS}
T {15 more units while on} 2840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M26 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l32 lab=G}
C {devices/lab_pin.sym} 20 430 0 0 {name=l33 lab=GX}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=CLC_ON}
C {devices/lab_pin.sym} 20 400 0 0 {name=l35 lab=VSS}
T {small switch injects little charge} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=15}
C {devices/lab_pin.sym} 400 370 0 0 {name=l36 lab=CSREF}
C {devices/lab_pin.sym} 400 430 0 0 {name=l37 lab=RX}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 lab=VSS}
T {15 more units while on} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M27 L=0.5 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l39 lab=RX}
C {devices/lab_pin.sym} 820 430 0 0 {name=l40 lab=CSN}
C {devices/lab_pin.sym} 780 400 0 0 {name=l41 lab=CLC_ON}
C {devices/lab_pin.sym} 820 400 0 0 {name=l42 lab=VSS}
T {W=20 keeps the drop under 0.1 mV} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M6 L=4 W=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l43 lab=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l44 lab=CS}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l45 lab=G}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l46 lab=VSS}
T {16 units against 16} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M33 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l47 lab=DEC}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l48 lab=X}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l49 lab=GC}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l50 lab=VSS}
T {copy of M32} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=M34 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l52 lab=K}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l53 lab=PB}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l54 lab=VDD}
T {about 50 nA start-up detector} 2040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M35 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l55 lab=K}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l57 lab=G}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l58 lab=VSS}
T {unit at 50 nA releases below the final G} 2440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=M36 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l60 lab=G}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l61 lab=K}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l62 lab=VSS}
T {charges G after the rail ramp} 2840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M37 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 20 830 0 0 {name=l64 lab=J}
C {devices/lab_pin.sym} -20 800 0 0 {name=l65 lab=PB}
C {devices/lab_pin.sym} 20 800 0 0 {name=l66 lab=VDD}
T {unit detects PB settled} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M38 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l67 lab=J}
C {devices/lab_pin.sym} 420 830 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 380 800 0 0 {name=l69 lab=IB}
C {devices/lab_pin.sym} 420 800 0 0 {name=l70 lab=VSS}
T {about 50 nA} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=M39 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l71 lab=PB}
C {devices/lab_pin.sym} 820 830 0 0 {name=l72 lab=PD}
C {devices/lab_pin.sym} 780 800 0 0 {name=l73 lab=J}
C {devices/lab_pin.sym} 820 800 0 0 {name=l74 lab=VDD}
T {lvt pulls PB below 0.7 V once IB flows} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M40 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l75 lab=PD}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l77 lab=IB}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l78 lab=VSS}
T {about 6 uA, none without IB} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=M28 L=8 W=2 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l80 lab=SWR}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l81 lab=PB}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l82 lab=VDD}
T {reference units, drain switched} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=M29 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l83 lab=SWR}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l84 lab=GC}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l85 lab=ONB}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l86 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=M30 L=8 W=2 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l87 lab=SWS}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l88 lab=GC}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l89 lab=PB}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l90 lab=VDD}
T {reference units, source switched} 2440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 800 0 0 {name=M7 L=8 W=2 nf=1 mult=11 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 770 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 2820 830 0 0 {name=l92 lab=SWA}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l93 lab=PB}
C {devices/lab_pin.sym} 2820 800 0 0 {name=l94 lab=VDD}
T {decision units, drain switched} 2840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l95 lab=SWA}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l96 lab=DEC}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l97 lab=ONB}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l98 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M15 L=8 W=2 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l99 lab=SWS}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l100 lab=DEC}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l101 lab=PB}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l102 lab=VDD}
T {decision units, source switched} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M16 L=0.5 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l104 lab=SWS}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l105 lab=ONB}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l106 lab=VDD}
T {L=0.5 for low leakage when hot} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=R2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l107 lab=DEC}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l108 lab=VM}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l109 lab=VSS}
T {sets stage gain near 15} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M17 L=8 W=2 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l110 lab=SWS}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l111 lab=VM}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l112 lab=PB}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l113 lab=VDD}
T {300 nA VM load} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=M44 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l115 lab=SWS}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l116 lab=PB}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l117 lab=VDD}
T {keeps SWS near VDD between phases to soften the PB step} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=M18 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l118 lab=VM}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l120 lab=VM}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l121 lab=VSS}
T {VM level} 2440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=M19 L=8 W=2 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 0 {name=l122 lab=SWS}
C {devices/lab_pin.sym} 2820 1230 0 0 {name=l123 lab=T2}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l124 lab=PB}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l125 lab=VDD}
T {1 uA tail} 2840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=M20 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l126 lab=T2}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l127 lab=A2}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l128 lab=DEC}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l129 lab=VDD}
T {lvt pair for headroom at 1.62 V} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=M21 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l130 lab=T2}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l131 lab=OUT2}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l132 lab=VM}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l133 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=M22 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l134 lab=A2}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l136 lab=A2}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l137 lab=VSS}
T {mirror load} 840 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M23 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l138 lab=OUT2}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l140 lab=A2}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l142 lab=OUT2}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l144 lab=HOLD}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l145 lab=VSS}
T {holds ILIM low when off and while VM settles} 1640 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l147 lab=HOLD}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l148 lab=CLC_ON}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l149 lab=VDD}
T {releases OUT2 30 to 50 ns after CLC_ON} 2040 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1600 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1570 0 0 {name=l150 lab=HOLD}
C {devices/lab_pin.sym} 2420 1630 0 0 {name=l151 lab=HS}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l152 lab=CLC_ON}
C {devices/lab_pin.sym} 2420 1600 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1600 0 0 {name=M43 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1570 0 0 {name=l154 lab=HS}
C {devices/lab_pin.sym} 2820 1630 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l156 lab=IB}
C {devices/lab_pin.sym} 2820 1600 0 0 {name=l157 lab=VSS}
T {slow pull-down from IB} 2840 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l158 lab=ONB}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l160 lab=CLC_ON}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l161 lab=VSS}
T {enable inverter} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l163 lab=ONB}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l164 lab=CLC_ON}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l165 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=M11 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l166 lab=O3}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l168 lab=OUT2}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l169 lab=VSS}
T {copy of M23 trips at balance} 840 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=M12 L=8 W=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l171 lab=O3}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l172 lab=PB}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l173 lab=VDD}
T {200 nA load, no current while O3 is held high} 1240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2000 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1970 0 0 {name=l174 lab=VDD}
C {devices/lab_pin.sym} 1620 2030 0 0 {name=l175 lab=O3}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l176 lab=CLC_ON}
C {devices/lab_pin.sym} 1620 2000 0 0 {name=l177 lab=VDD}
T {holds O3 high when off} 1640 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2000 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1970 0 0 {name=l178 lab=ILIM}
C {devices/lab_pin.sym} 2020 2030 0 0 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l180 lab=O3}
C {devices/lab_pin.sym} 2020 2000 0 0 {name=l181 lab=VSS}
T {output inverter} 2040 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2000 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1970 0 0 {name=l182 lab=VDD}
C {devices/lab_pin.sym} 2420 2030 0 0 {name=l183 lab=ILIM}
C {devices/lab_pin.sym} 2380 2000 0 0 {name=l184 lab=O3}
C {devices/lab_pin.sym} 2420 2000 0 0 {name=l185 lab=VDD}
C {devices/parax_cap.sym} -800 0 0 0 {name=Cw1 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -800 -10 0 0 {name=l186 lab=IB}
C {devices/parax_cap.sym} -800 100 0 0 {name=Cw2 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} -800 90 0 0 {name=l187 lab=PB}
C {devices/parax_cap.sym} -800 200 0 0 {name=Cw3 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} -800 190 0 0 {name=l188 lab=G}
C {devices/parax_cap.sym} -800 300 0 0 {name=Cw4 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -800 290 0 0 {name=l189 lab=GC}
C {devices/parax_cap.sym} -800 400 0 0 {name=Cw5 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -800 390 0 0 {name=l190 lab=X}
C {devices/parax_cap.sym} -800 500 0 0 {name=Cw6 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -800 490 0 0 {name=l191 lab=GX}
C {devices/parax_cap.sym} -800 600 0 0 {name=Cw7 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} -800 590 0 0 {name=l192 lab=CSREF}
C {devices/parax_cap.sym} -800 700 0 0 {name=Cw8 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -800 690 0 0 {name=l193 lab=RX}
C {devices/parax_cap.sym} -800 800 0 0 {name=Cw9 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -800 790 0 0 {name=l194 lab=CS}
C {devices/parax_cap.sym} -800 900 0 0 {name=Cw10 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 890 0 0 {name=l195 lab=CSN}
C {devices/parax_cap.sym} -800 1000 0 0 {name=Cw11 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -800 990 0 0 {name=l196 lab=DEC}
C {devices/parax_cap.sym} -800 1100 0 0 {name=Cw12 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -800 1090 0 0 {name=l197 lab=SWS}
C {devices/parax_cap.sym} -800 1200 0 0 {name=Cw13 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 1190 0 0 {name=l198 lab=VM}
C {devices/parax_cap.sym} -800 1300 0 0 {name=Cw14 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 1290 0 0 {name=l199 lab=T2}
C {devices/parax_cap.sym} -800 1400 0 0 {name=Cw15 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 1390 0 0 {name=l200 lab=A2}
C {devices/parax_cap.sym} -800 1500 0 0 {name=Cw16 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 1490 0 0 {name=l201 lab=OUT2}
C {devices/parax_cap.sym} -800 1600 0 0 {name=Cw17 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -800 1590 0 0 {name=l202 lab=ONB}
C {devices/parax_cap.sym} -800 1700 0 0 {name=Cw18 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 1690 0 0 {name=l203 lab=CLC_ON}
C {devices/parax_cap.sym} -800 1800 0 0 {name=Cw19 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 1790 0 0 {name=l204 lab=O3}
C {devices/parax_cap.sym} -800 1900 0 0 {name=Cw20 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 1890 0 0 {name=l205 lab=ILIM}
C {devices/parax_cap.sym} -800 2000 0 0 {name=Cw21 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 1990 0 0 {name=l206 lab=K}
C {devices/parax_cap.sym} -800 2100 0 0 {name=Cw22 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -800 2090 0 0 {name=l207 lab=HOLD}
C {devices/parax_cap.sym} -800 2200 0 0 {name=Cw23 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} -800 2190 0 0 {name=l208 lab=HS}
C {devices/parax_cap.sym} -800 2300 0 0 {name=Cw24 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 2290 0 0 {name=l209 lab=J}
C {devices/parax_cap.sym} -800 2400 0 0 {name=Cw25 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 2390 0 0 {name=l210 lab=PD}
C {devices/parax_cap.sym} -800 2500 0 0 {name=Cw26 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 2490 0 0 {name=l211 lab=SWR}
C {devices/parax_cap.sym} -800 2600 0 0 {name=Cw27 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 2590 0 0 {name=l212 lab=SWA}
