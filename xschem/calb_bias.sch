v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -300 0 0 {name=p3 lab=IB_FBC}
C {devices/iopin.sym} -400 -250 0 0 {name=p4 lab=IB_CLC}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=IB_ZCD}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=IB_OSC}
C {devices/iopin.sym} -400 -100 0 0 {name=p7 lab=BIAS_OK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=NB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {lvt W=2 L=8 units, headroom at ss_cold} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP2 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=PB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 L=2.0 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=NB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=NB}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {W/L=1.5 keeps 100 nA in weak inversion} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2a L=2.0 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=PB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=NR}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {K=4, four units of MN1} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2b L=2.0 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=PB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=NR}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN2c L=2.0 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=PB}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=NR}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN2d L=2.0 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=PB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=NB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=NR}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RC1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l29 lab=NR}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l30 lab=NR1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l31 lab=VSS}
T {5 units of 0.35x100, shared with calb_clc} 1340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RC2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l32 lab=NR1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l33 lab=NR2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RC3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l35 lab=NR2}
C {devices/lab_pin.sym} 200 230 0 0 {name=l36 lab=NR3}
C {devices/lab_pin.sym} 180 200 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=RC4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l38 lab=NR3}
C {devices/lab_pin.sym} 400 230 0 0 {name=l39 lab=NR4}
C {devices/lab_pin.sym} 380 200 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RC5 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l41 lab=NR4}
C {devices/lab_pin.sym} 600 230 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 580 200 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MST L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 780 200 0 0 {name=l45 lab=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l46 lab=NB}
C {devices/lab_pin.sym} 820 200 0 0 {name=l47 lab=VSS}
T {start-up kick, off once X falls} 740 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MNX L=2.0 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l48 lab=X}
C {devices/lab_pin.sym} 980 200 0 0 {name=l49 lab=NB}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l51 lab=VSS}
T {core copy pulls X low} 940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CX model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l53 lab=X}
T {1 pF holds X at the rail during the ramp} 1140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MPX1 L=19 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l54 lab=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l56 lab=XP1}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l57 lab=VDD}
T {12 in series, about 40 nA pull-up} 1340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPX2 L=19 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l58 lab=XP1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 20 370 0 0 {name=l60 lab=XP2}
C {devices/lab_pin.sym} 20 400 0 0 {name=l61 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPX3 L=19 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l62 lab=XP2}
C {devices/lab_pin.sym} 180 400 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 220 370 0 0 {name=l64 lab=XP3}
C {devices/lab_pin.sym} 220 400 0 0 {name=l65 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPX4 L=19 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l66 lab=XP3}
C {devices/lab_pin.sym} 380 400 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 420 370 0 0 {name=l68 lab=XP4}
C {devices/lab_pin.sym} 420 400 0 0 {name=l69 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPX5 L=19 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 0 {name=l70 lab=XP4}
C {devices/lab_pin.sym} 580 400 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 620 370 0 0 {name=l72 lab=XP5}
C {devices/lab_pin.sym} 620 400 0 0 {name=l73 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPX6 L=19 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l74 lab=XP5}
C {devices/lab_pin.sym} 780 400 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 820 370 0 0 {name=l76 lab=XP6}
C {devices/lab_pin.sym} 820 400 0 0 {name=l77 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPX7 L=19 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l78 lab=XP6}
C {devices/lab_pin.sym} 980 400 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l80 lab=XP7}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l81 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPX8 L=19 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l82 lab=XP7}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l84 lab=XP8}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l85 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MPX9 L=19 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l86 lab=XP8}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l88 lab=XP9}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l89 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPX10 L=19 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l90 lab=XP9}
C {devices/lab_pin.sym} -20 600 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 20 570 0 0 {name=l92 lab=XP10}
C {devices/lab_pin.sym} 20 600 0 0 {name=l93 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPX11 L=19 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 0 {name=l94 lab=XP10}
C {devices/lab_pin.sym} 180 600 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 220 570 0 0 {name=l96 lab=XP11}
C {devices/lab_pin.sym} 220 600 0 0 {name=l97 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPX12 L=19 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l98 lab=XP11}
C {devices/lab_pin.sym} 380 600 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 420 570 0 0 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 420 600 0 0 {name=l101 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPI1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 580 600 0 0 {name=l103 lab=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l104 lab=OK1}
C {devices/lab_pin.sym} 620 600 0 0 {name=l105 lab=VDD}
T {long L limits crowbar on slow X} 540 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNI1 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l106 lab=OK1}
C {devices/lab_pin.sym} 780 600 0 0 {name=l107 lab=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPI2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 980 600 0 0 {name=l111 lab=OK1}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l112 lab=OK2}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l113 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l114 lab=OK2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l115 lab=OK1}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MPI3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l119 lab=OK2}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l120 lab=BIAS_OK}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l121 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l122 lab=BIAS_OK}
C {devices/lab_pin.sym} -20 800 0 0 {name=l123 lab=OK2}
C {devices/lab_pin.sym} 20 830 0 0 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=MPO1 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 180 800 0 0 {name=l127 lab=PB}
C {devices/lab_pin.sym} 220 830 0 0 {name=l128 lab=IB_FBC}
C {devices/lab_pin.sym} 220 800 0 0 {name=l129 lab=VDD}
T {unit copies, 100 nA each at tt} 140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=MPO2 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 380 800 0 0 {name=l131 lab=PB}
C {devices/lab_pin.sym} 420 830 0 0 {name=l132 lab=IB_CLC}
C {devices/lab_pin.sym} 420 800 0 0 {name=l133 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MPO3 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 580 800 0 0 {name=l135 lab=PB}
C {devices/lab_pin.sym} 620 830 0 0 {name=l136 lab=IB_ZCD}
C {devices/lab_pin.sym} 620 800 0 0 {name=l137 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MPA L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 780 800 0 0 {name=l139 lab=PB}
C {devices/lab_pin.sym} 820 830 0 0 {name=l140 lab=OB}
C {devices/lab_pin.sym} 820 800 0 0 {name=l141 lab=VDD}
T {biases MA} 740 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 800 0 0 {name=MA L=0.5 W=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l142 lab=OB}
C {devices/lab_pin.sym} 980 800 0 0 {name=l143 lab=OA}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l144 lab=VSS}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l145 lab=VSS}
T {lvt W=0.8 L=0.5, same density as the detector} 940 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MB L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l146 lab=IB_OSC}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l147 lab=OB}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l148 lab=OA}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l149 lab=VSS}
T {follower, sinks IB_OSC} 1140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l150 lab=OB}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l151 lab=VSS}
T {loop compensation} 1340 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=RO1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l152 lab=OA}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l153 lab=OR1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l154 lab=VSS}
T {45 units set T_ON with the timing caps} -60 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1000 0 0 {name=RO2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 970 0 0 {name=l155 lab=OR1}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l156 lab=OR2}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l157 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1000 0 0 {name=RO3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 970 0 0 {name=l158 lab=OR2}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l159 lab=OR3}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=RO4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 970 0 0 {name=l161 lab=OR3}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l162 lab=OR4}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l163 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1000 0 0 {name=RO5 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 970 0 0 {name=l164 lab=OR4}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l165 lab=OR5}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 1000 0 0 {name=RO6 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l167 lab=OR5}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l168 lab=OR6}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l169 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1000 0 0 {name=RO7 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l170 lab=OR6}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l171 lab=OR7}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 1000 0 0 {name=RO8 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 970 0 0 {name=l173 lab=OR7}
C {devices/lab_pin.sym} 1400 1030 0 0 {name=l174 lab=OR8}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l175 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RO9 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l176 lab=OR8}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l177 lab=OR9}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=RO10 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l179 lab=OR9}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l180 lab=OR10}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l181 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=RO11 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l182 lab=OR10}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l183 lab=OR11}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=RO12 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l185 lab=OR11}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l186 lab=OR12}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l187 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=RO13 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l188 lab=OR12}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l189 lab=OR13}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 1200 0 0 {name=RO14 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l191 lab=OR13}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l192 lab=OR14}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l193 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=RO15 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l194 lab=OR14}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l195 lab=OR15}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 1200 0 0 {name=RO16 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l197 lab=OR15}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l198 lab=OR16}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l199 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=RO17 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l200 lab=OR16}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l201 lab=OR17}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1400 0 0 {name=RO18 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1370 0 0 {name=l203 lab=OR17}
C {devices/lab_pin.sym} 200 1430 0 0 {name=l204 lab=OR18}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1400 0 0 {name=RO19 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l206 lab=OR18}
C {devices/lab_pin.sym} 400 1430 0 0 {name=l207 lab=OR19}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1400 0 0 {name=RO20 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l209 lab=OR19}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l210 lab=OR20}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1400 0 0 {name=RO21 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1370 0 0 {name=l212 lab=OR20}
C {devices/lab_pin.sym} 800 1430 0 0 {name=l213 lab=OR21}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 1400 0 0 {name=RO22 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l215 lab=OR21}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l216 lab=OR22}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l217 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1400 0 0 {name=RO23 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l218 lab=OR22}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l219 lab=OR23}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 1400 0 0 {name=RO24 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1370 0 0 {name=l221 lab=OR23}
C {devices/lab_pin.sym} 1400 1430 0 0 {name=l222 lab=OR24}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l223 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=RO25 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l224 lab=OR24}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l225 lab=OR25}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1600 0 0 {name=RO26 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l227 lab=OR25}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l228 lab=OR26}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l229 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1600 0 0 {name=RO27 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l230 lab=OR26}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l231 lab=OR27}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1600 0 0 {name=RO28 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l233 lab=OR27}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l234 lab=OR28}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l235 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1600 0 0 {name=RO29 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l236 lab=OR28}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l237 lab=OR29}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l238 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 1600 0 0 {name=RO30 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l239 lab=OR29}
C {devices/lab_pin.sym} 1000 1630 0 0 {name=l240 lab=OR30}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l241 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1600 0 0 {name=RO31 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l242 lab=OR30}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l243 lab=OR31}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 1600 0 0 {name=RO32 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1570 0 0 {name=l245 lab=OR31}
C {devices/lab_pin.sym} 1400 1630 0 0 {name=l246 lab=OR32}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l247 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=RO33 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l248 lab=OR32}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l249 lab=OR33}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l250 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 1800 0 0 {name=RO34 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l251 lab=OR33}
C {devices/lab_pin.sym} 200 1830 0 0 {name=l252 lab=OR34}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l253 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1800 0 0 {name=RO35 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l254 lab=OR34}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l255 lab=OR35}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1800 0 0 {name=RO36 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l257 lab=OR35}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l258 lab=OR36}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l259 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1800 0 0 {name=RO37 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l260 lab=OR36}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l261 lab=OR37}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l262 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 1800 0 0 {name=RO38 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1770 0 0 {name=l263 lab=OR37}
C {devices/lab_pin.sym} 1000 1830 0 0 {name=l264 lab=OR38}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l265 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1800 0 0 {name=RO39 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l266 lab=OR38}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l267 lab=OR39}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 1800 0 0 {name=RO40 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1770 0 0 {name=l269 lab=OR39}
C {devices/lab_pin.sym} 1400 1830 0 0 {name=l270 lab=OR40}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l271 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 2000 0 0 {name=RO41 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l272 lab=OR40}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l273 lab=OR41}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l274 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 2000 0 0 {name=RO42 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1970 0 0 {name=l275 lab=OR41}
C {devices/lab_pin.sym} 200 2030 0 0 {name=l276 lab=OR42}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l277 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 2000 0 0 {name=RO43 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1970 0 0 {name=l278 lab=OR42}
C {devices/lab_pin.sym} 400 2030 0 0 {name=l279 lab=OR43}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 2000 0 0 {name=RO44 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1970 0 0 {name=l281 lab=OR43}
C {devices/lab_pin.sym} 600 2030 0 0 {name=l282 lab=OR44}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l283 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 2000 0 0 {name=RO45 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1970 0 0 {name=l284 lab=OR44}
C {devices/lab_pin.sym} 800 2030 0 0 {name=l285 lab=VSS}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l286 lab=VSS}
C {devices/parax_cap.sym} 0 2400 0 0 {name=Cw1 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 0 2390 0 0 {name=l287 lab=BIAS_OK}
C {devices/parax_cap.sym} 150 2400 0 0 {name=Cw2 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 150 2390 0 0 {name=l288 lab=IB_CLC}
C {devices/parax_cap.sym} 300 2400 0 0 {name=Cw3 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 300 2390 0 0 {name=l289 lab=IB_FBC}
C {devices/parax_cap.sym} 450 2400 0 0 {name=Cw4 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 450 2390 0 0 {name=l290 lab=IB_OSC}
C {devices/parax_cap.sym} 600 2400 0 0 {name=Cw5 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 600 2390 0 0 {name=l291 lab=IB_ZCD}
C {devices/parax_cap.sym} 750 2400 0 0 {name=Cw6 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 750 2390 0 0 {name=l292 lab=NB}
C {devices/parax_cap.sym} 900 2400 0 0 {name=Cw7 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 900 2390 0 0 {name=l293 lab=NR}
C {devices/parax_cap.sym} 1050 2400 0 0 {name=Cw8 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 1050 2390 0 0 {name=l294 lab=OA}
C {devices/parax_cap.sym} 1200 2400 0 0 {name=Cw9 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 1200 2390 0 0 {name=l295 lab=OB}
C {devices/parax_cap.sym} 1350 2400 0 0 {name=Cw10 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 1350 2390 0 0 {name=l296 lab=OK1}
C {devices/parax_cap.sym} 0 2500 0 0 {name=Cw11 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 0 2490 0 0 {name=l297 lab=OK2}
C {devices/parax_cap.sym} 150 2500 0 0 {name=Cw12 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 150 2490 0 0 {name=l298 lab=PB}
C {devices/parax_cap.sym} 300 2500 0 0 {name=Cw13 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 300 2490 0 0 {name=l299 lab=X}
