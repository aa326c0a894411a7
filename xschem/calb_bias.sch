v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier, K = 4} 0 -320 0 0 0.3 0.3 {}
T {start-up and bias ok} 580 -320 0 0 0.3 0.3 {}
T {block currents} 1460 -320 0 0 0.3 0.3 {}
T {oscillator branch, vgs over r} 1780 -320 0 0 0.3 0.3 {}
T {wire loads} 0 900 0 0 0.3 0.3 {}
T {lvt W=2 L=8 units, headroom at ss_cold} 110 -250 0 0 0.2 0.2 {}
T {four units of MN1} 10 -110 0 0 0.2 0.2 {}
T {W/L=1.5, 100 nA in weak inversion} 430 10 0 0 0.2 0.2 {}
T {five units of 0.35x100,} 160 120 0 0 0.2 0.2 {}
T {matched by calb_clc's reference} 160 140 0 0 0.2 0.2 {}
T {start-up kick, off once X falls} 630 -90 0 0 0.2 0.2 {}
T {1 pF holds X at the rail during the ramp} 720 -270 0 0 0.2 0.2 {}
T {four units in series give a quarter} 830 -250 0 0 0.2 0.2 {}
T {of the core current as pull-up} 830 -230 0 0 0.2 0.2 {}
T {core copy pulls X low} 830 150 0 0 0.2 0.2 {}
T {L=2 limits crowbar on slow X} 930 -100 0 0 0.2 0.2 {}
T {unit copies, 100 nA each at tt} 1480 -180 0 0 0.2 0.2 {}
T {biases MA} 1930 -250 0 0 0.2 0.2 {}
T {lvt W=0.8 L=0.5, same density as the detector} 1880 0 0 0 0.2 0.2 {}
T {follower, sinks IB_OSC} 2090 -60 0 0 0.2 0.2 {}
T {loop compensation} 1700 -130 0 0 0.2 0.2 {}
T {nine units of 0.35x500 set T_ON with the timing caps} 2230 60 0 0 0.2 0.2 {}
N 60 -200 60 -140 {}
N 60 -140 100 -140 {}
N 100 -170 100 -140 {}
N 100 -140 100 -60 {}
N 20 -30 20 -60 {}
N 100 -30 100 -60 {}
N 180 -30 180 -60 {}
N 260 -30 260 -60 {}
N 20 -60 100 -60 {}
N 100 -60 180 -60 {}
N 180 -60 260 -60 {}
N 20 30 20 60 {}
N 100 30 100 60 {}
N 180 30 180 60 {}
N 260 30 260 60 {}
N 20 60 100 60 {}
N 100 60 140 60 {}
N 140 60 180 60 {}
N 180 60 260 60 {}
N 140 60 140 100 {}
N 140 160 140 175 {}
N 140 175 140 190 {}
N 140 250 140 265 {}
N 140 265 140 280 {}
N 140 340 140 355 {}
N 140 355 140 370 {}
N 140 430 140 445 {}
N 140 445 140 460 {}
N 420 -170 420 -60 {}
N 420 -60 420 -30 {}
N 380 0 380 -60 {}
N 380 -60 420 -60 {}
N 820 -170 820 -160 {}
N 820 -160 820 -150 {}
N 820 -90 820 -80 {}
N 820 -80 820 -70 {}
N 820 -10 820 0 {}
N 820 0 820 10 {}
N 820 70 820 90 {}
N 820 90 820 110 {}
N 900 20 940 20 {}
N 940 -40 940 20 {}
N 940 20 940 80 {}
N 980 -10 980 20 {}
N 980 20 980 50 {}
N 980 20 1060 20 {}
N 1060 20 1080 20 {}
N 1080 -40 1080 20 {}
N 1080 20 1080 80 {}
N 1120 -10 1120 20 {}
N 1120 20 1120 50 {}
N 1120 20 1200 20 {}
N 1200 20 1220 20 {}
N 1220 -40 1220 20 {}
N 1220 20 1220 80 {}
N 1260 -10 1260 20 {}
N 1260 20 1260 50 {}
N 1260 20 1340 20 {}
N 1520 -70 1520 -40 {}
N 1640 -70 1640 -40 {}
N 1760 -70 1760 -40 {}
N 1920 -170 1920 -130 {}
N 1920 -130 1920 -90 {}
N 1920 -130 2000 -130 {}
N 2000 -130 2000 -60 {}
N 2000 -60 2040 -60 {}
N 2080 -90 2080 -160 {}
N 2080 -30 2080 20 {}
N 2080 20 2200 20 {}
N 2200 20 2200 50 {}
N 2200 110 2200 125 {}
N 2200 125 2200 140 {}
N 2200 200 2200 215 {}
N 2200 215 2200 230 {}
N 2200 290 2200 305 {}
N 2200 305 2200 320 {}
N 2200 380 2200 395 {}
N 2200 395 2200 410 {}
N 2200 470 2200 485 {}
N 2200 485 2200 500 {}
N 2200 560 2200 575 {}
N 2200 575 2200 590 {}
N 2200 650 2200 665 {}
N 2200 665 2200 680 {}
N 2200 740 2200 755 {}
N 2200 755 2200 770 {}
C {devices/iopin.sym} -200 -260 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -220 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 1520 -40 0 0 {name=p4 lab=IB_FBC}
C {devices/iopin.sym} 1640 -40 0 0 {name=p5 lab=IB_CLC}
C {devices/iopin.sym} 1760 -40 0 0 {name=p6 lab=IB_ZCD}
C {devices/iopin.sym} 2080 -160 0 0 {name=p7 lab=IB_OSC}
C {devices/iopin.sym} 1340 20 0 0 {name=p3 lab=BIAS_OK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -200 0 0 {name=MP2 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 100 -200 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 100 -140 0 1 {name=l3 lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN2a L=2.0 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 lab=NB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 0 0 0 {name=MN2b L=2.0 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 0 0 0 {name=l6 lab=NB}
C {devices/lab_pin.sym} 100 0 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MN2c L=2.0 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 0 0 0 {name=l8 lab=NB}
C {devices/lab_pin.sym} 180 0 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MN2d L=2.0 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 0 {name=l10 lab=NB}
C {devices/lab_pin.sym} 260 0 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 60 0 0 {name=l12 lab=NR}
C {sky130_fd_pr/res_high_po.sym} 140 130 0 0 {name=RC1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 130 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 140 175 0 1 {name=l14 lab=NR1}
C {sky130_fd_pr/res_high_po.sym} 140 220 0 0 {name=RC2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 220 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 140 265 0 1 {name=l16 lab=NR2}
C {sky130_fd_pr/res_high_po.sym} 140 310 0 0 {name=RC3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 310 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 140 355 0 1 {name=l18 lab=NR3}
C {sky130_fd_pr/res_high_po.sym} 140 400 0 0 {name=RC4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 400 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 140 445 0 1 {name=l20 lab=NR4}
C {sky130_fd_pr/res_high_po.sym} 140 490 0 0 {name=RC5 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 490 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 140 520 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MP1 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l23 lab=PB}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 L=2.0 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l26 lab=NB}
C {devices/lab_pin.sym} 420 0 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 420 30 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MST L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l30 lab=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l31 lab=NB}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=CX model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l34 lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=MPX4 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l35 lab=PB}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l38 lab=XP3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -120 0 0 {name=MPX3 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -120 0 0 {name=l39 lab=PB}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l41 lab=XP2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -40 0 0 {name=MPX2 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -40 0 0 {name=l42 lab=PB}
C {devices/lab_pin.sym} 820 -40 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 1 {name=l44 lab=XP1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 40 0 0 {name=MPX1 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 40 0 0 {name=l45 lab=PB}
C {devices/lab_pin.sym} 820 40 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 820 90 0 1 {name=l47 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=MNX L=2.0 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 140 0 0 {name=l48 lab=NB}
C {devices/lab_pin.sym} 820 140 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 820 170 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 900 20 0 0 {name=l51 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -40 0 0 {name=MPI1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -70 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 980 -40 0 1 {name=l53 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 80 0 0 {name=MNI1 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 110 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 980 80 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1060 20 0 1 {name=l56 lab=OK1}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -40 0 0 {name=MPI2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1120 -40 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 80 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 110 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1120 80 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1200 20 0 1 {name=l61 lab=OK2}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -40 0 0 {name=MPI3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -70 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1260 -40 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 80 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 110 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1260 80 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -100 0 0 {name=MPO1 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l66 lab=PB}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -100 0 0 {name=MPO2 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1600 -100 0 0 {name=l69 lab=PB}
C {devices/lab_pin.sym} 1640 -130 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 1640 -100 0 1 {name=l71 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -100 0 0 {name=MPO3 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l72 lab=PB}
C {devices/lab_pin.sym} 1760 -130 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1760 -100 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -160 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -190 0 1 {name=l75 lab=OB}
C {devices/lab_pin.sym} 1800 -130 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -200 0 0 {name=MPA L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l77 lab=PB}
C {devices/lab_pin.sym} 1920 -230 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=l80 lab=OB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -60 0 0 {name=MA L=0.5 W=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 -60 0 0 {name=l81 lab=OA}
C {devices/lab_pin.sym} 1920 -60 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -60 0 0 {name=MB L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -60 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 2200 20 0 1 {name=l85 lab=OA}
C {sky130_fd_pr/res_high_po.sym} 2200 80 0 0 {name=RO1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 80 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 2200 125 0 1 {name=l87 lab=OR1}
C {sky130_fd_pr/res_high_po.sym} 2200 170 0 0 {name=RO2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 170 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 2200 215 0 1 {name=l89 lab=OR2}
C {sky130_fd_pr/res_high_po.sym} 2200 260 0 0 {name=RO3 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 260 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 2200 305 0 1 {name=l91 lab=OR3}
C {sky130_fd_pr/res_high_po.sym} 2200 350 0 0 {name=RO4 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 350 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 2200 395 0 1 {name=l93 lab=OR4}
C {sky130_fd_pr/res_high_po.sym} 2200 440 0 0 {name=RO5 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 440 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 2200 485 0 1 {name=l95 lab=OR5}
C {sky130_fd_pr/res_high_po.sym} 2200 530 0 0 {name=RO6 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 530 0 0 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 2200 575 0 1 {name=l97 lab=OR6}
C {sky130_fd_pr/res_high_po.sym} 2200 620 0 0 {name=RO7 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 620 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 2200 665 0 1 {name=l99 lab=OR7}
C {sky130_fd_pr/res_high_po.sym} 2200 710 0 0 {name=RO8 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 710 0 0 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 2200 755 0 1 {name=l101 lab=OR8}
C {sky130_fd_pr/res_high_po.sym} 2200 800 0 0 {name=RO9 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 2200 830 0 1 {name=l103 lab=VSS}
C {devices/parax_cap.sym} 0 960 0 0 {name=Cw1 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 0 950 0 0 {name=l110 lab=PB}
C {devices/parax_cap.sym} 100 960 0 0 {name=Cw2 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 100 950 0 0 {name=l111 lab=NB}
C {devices/parax_cap.sym} 200 960 0 0 {name=Cw3 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 200 950 0 0 {name=l112 lab=OB}
C {devices/parax_cap.sym} 300 960 0 0 {name=Cw4 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 300 950 0 0 {name=l113 lab=NR}
C {devices/parax_cap.sym} 400 960 0 0 {name=Cw5 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 400 950 0 0 {name=l114 lab=X}
C {devices/parax_cap.sym} 500 960 0 0 {name=Cw6 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 500 950 0 0 {name=l115 lab=OK1}
C {devices/parax_cap.sym} 600 960 0 0 {name=Cw7 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 600 950 0 0 {name=l116 lab=OK2}
C {devices/parax_cap.sym} 700 960 0 0 {name=Cw8 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 700 950 0 0 {name=l117 lab=BIAS_OK}
C {devices/parax_cap.sym} 800 960 0 0 {name=Cw9 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 800 950 0 0 {name=l118 lab=IB_FBC}
C {devices/parax_cap.sym} 900 960 0 0 {name=Cw10 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 900 950 0 0 {name=l119 lab=IB_CLC}
C {devices/parax_cap.sym} 1000 960 0 0 {name=Cw11 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 1000 950 0 0 {name=l120 lab=IB_ZCD}
C {devices/parax_cap.sym} 1100 960 0 0 {name=Cw12 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 1100 950 0 0 {name=l121 lab=IB_OSC}
C {devices/parax_cap.sym} 1200 960 0 0 {name=Cw13 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 1200 950 0 0 {name=l122 lab=OA}
