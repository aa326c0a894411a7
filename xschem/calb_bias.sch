v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier, K = 4} 0 -320 0 0 0.3 0.3 {}
T {start-up and bias ok} 580 -320 0 0 0.3 0.3 {}
T {block currents} 2100 -320 0 0 0.3 0.3 {}
T {oscillator branch, vgs over r} 2420 -320 0 0 0.3 0.3 {}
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
T {unit copies, 100 nA each at tt} 2120 -180 0 0 0.2 0.2 {}
T {biases MA} 2570 -250 0 0 0.2 0.2 {}
T {lvt W=0.8 L=0.5, same density as the detector} 2520 0 0 0 0.2 0.2 {}
T {follower, sinks IB_OSC} 2730 -60 0 0 0.2 0.2 {}
T {loop compensation} 2340 -130 0 0 0.2 0.2 {}
T {nine units of 0.35x500 set T_ON with the timing caps} 2870 60 0 0 0.2 0.2 {}
T {settle timer} 1240 -320 0 0 0.3 0.3 {}
T {clears CD while OK2 is high} 1230 140 0 0 0.2 0.2 {}
T {four units in series, a quarter} 1430 -290 0 0 0.2 0.2 {}
T {of the core current, charge CD} 1430 -270 0 0 0.2 0.2 {}
T {1 pF: BIAS_OK 19 to 40 us after OK2 falls,} 1430 170 0 0 0.2 0.2 {}
T {over twice the 10 to 15 us that the current-} 1430 190 0 0 0.2 0.2 {}
T {limit reference takes to settle at ss_cold} 1430 210 0 0 0.2 0.2 {}
T {L=2 limits crowbar on slow D} 1590 -100 0 0 0.2 0.2 {}
T {NOR: OK2 holds BIAS_OK low} 1800 -200 0 0 0.2 0.2 {}
T {while the rail ramps, DB until CD is charged} 1800 -180 0 0 0.2 0.2 {}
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
N 2160 -70 2160 -40 {}
N 2280 -70 2280 -40 {}
N 2400 -70 2400 -40 {}
N 2560 -170 2560 -130 {}
N 2560 -130 2560 -90 {}
N 2560 -130 2640 -130 {}
N 2640 -130 2640 -60 {}
N 2640 -60 2680 -60 {}
N 2720 -90 2720 -160 {}
N 2720 -30 2720 20 {}
N 2720 20 2840 20 {}
N 2840 20 2840 50 {}
N 2840 110 2840 125 {}
N 2840 125 2840 140 {}
N 2840 200 2840 215 {}
N 2840 215 2840 230 {}
N 2840 290 2840 305 {}
N 2840 305 2840 320 {}
N 2840 380 2840 395 {}
N 2840 395 2840 410 {}
N 2840 470 2840 485 {}
N 2840 485 2840 500 {}
N 2840 560 2840 575 {}
N 2840 575 2840 590 {}
N 2840 650 2840 665 {}
N 2840 665 2840 680 {}
N 2840 740 2840 755 {}
N 2840 755 2840 770 {}
N 1220 20 1260 20 {}
N 1260 20 1260 80 {}
N 1260 80 1280 80 {}
N 1320 50 1320 20 {}
N 1320 20 1400 20 {}
N 1400 -250 1400 -240 {}
N 1400 -240 1400 -230 {}
N 1400 -170 1400 -160 {}
N 1400 -160 1400 -150 {}
N 1400 -90 1400 -80 {}
N 1400 -80 1400 -70 {}
N 1400 -10 1400 20 {}
N 1400 20 1480 20 {}
N 1480 20 1540 20 {}
N 1540 -40 1540 20 {}
N 1540 20 1540 80 {}
N 1580 -10 1580 20 {}
N 1580 20 1580 50 {}
N 1580 20 1660 20 {}
N 1660 20 1740 20 {}
N 1740 -40 1740 20 {}
N 1740 20 1740 80 {}
N 1780 -90 1780 -70 {}
N 1780 -10 1780 20 {}
N 1780 20 1780 50 {}
N 1780 20 1880 20 {}
N 1880 20 1880 50 {}
N 1880 20 1960 20 {}
C {devices/iopin.sym} -200 -260 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -220 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 2160 -40 0 0 {name=p4 lab=IB_FBC}
C {devices/iopin.sym} 2280 -40 0 0 {name=p5 lab=IB_CLC}
C {devices/iopin.sym} 2400 -40 0 0 {name=p6 lab=IB_ZCD}
C {devices/iopin.sym} 2720 -160 0 0 {name=p7 lab=IB_OSC}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 -100 0 0 {name=MPO1 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -100 0 0 {name=l66 lab=PB}
C {devices/lab_pin.sym} 2160 -130 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 2160 -100 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 -100 0 0 {name=MPO2 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2240 -100 0 0 {name=l69 lab=PB}
C {devices/lab_pin.sym} 2280 -130 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 2280 -100 0 1 {name=l71 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 -100 0 0 {name=MPO3 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2360 -100 0 0 {name=l72 lab=PB}
C {devices/lab_pin.sym} 2400 -130 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 2400 -100 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 -160 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 -190 0 1 {name=l75 lab=OB}
C {devices/lab_pin.sym} 2440 -130 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 -200 0 0 {name=MPA L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -200 0 0 {name=l77 lab=PB}
C {devices/lab_pin.sym} 2560 -230 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 2560 -200 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 2560 -130 0 0 {name=l80 lab=OB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 -60 0 0 {name=MA L=0.5 W=0.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -60 0 0 {name=l81 lab=OA}
C {devices/lab_pin.sym} 2560 -60 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 2560 -30 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -60 0 0 {name=MB L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -60 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 2840 20 0 1 {name=l85 lab=OA}
C {sky130_fd_pr/res_high_po.sym} 2840 80 0 0 {name=RO1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 80 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 2840 125 0 1 {name=l87 lab=OR1}
C {sky130_fd_pr/res_high_po.sym} 2840 170 0 0 {name=RO2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 2840 215 0 1 {name=l89 lab=OR2}
C {sky130_fd_pr/res_high_po.sym} 2840 260 0 0 {name=RO3 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 260 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 2840 305 0 1 {name=l91 lab=OR3}
C {sky130_fd_pr/res_high_po.sym} 2840 350 0 0 {name=RO4 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 350 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 2840 395 0 1 {name=l93 lab=OR4}
C {sky130_fd_pr/res_high_po.sym} 2840 440 0 0 {name=RO5 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 440 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 2840 485 0 1 {name=l95 lab=OR5}
C {sky130_fd_pr/res_high_po.sym} 2840 530 0 0 {name=RO6 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 530 0 0 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 2840 575 0 1 {name=l97 lab=OR6}
C {sky130_fd_pr/res_high_po.sym} 2840 620 0 0 {name=RO7 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 620 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 2840 665 0 1 {name=l99 lab=OR7}
C {sky130_fd_pr/res_high_po.sym} 2840 710 0 0 {name=RO8 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 710 0 0 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 2840 755 0 1 {name=l101 lab=OR8}
C {sky130_fd_pr/res_high_po.sym} 2840 800 0 0 {name=RO9 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 800 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 2840 830 0 1 {name=l103 lab=VSS}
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 80 0 0 {name=MND L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 110 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 1320 80 0 1 {name=l131 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -280 0 0 {name=MPD4 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 -280 0 0 {name=l132 lab=PB}
C {devices/lab_pin.sym} 1400 -310 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1400 -280 0 1 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 1400 -240 0 1 {name=l135 lab=DP3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -200 0 0 {name=MPD3 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 -200 0 0 {name=l136 lab=PB}
C {devices/lab_pin.sym} 1400 -200 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 1400 -160 0 1 {name=l138 lab=DP2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -120 0 0 {name=MPD2 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 -120 0 0 {name=l139 lab=PB}
C {devices/lab_pin.sym} 1400 -120 0 1 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 1400 -80 0 1 {name=l141 lab=DP1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -40 0 0 {name=MPD1 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 -40 0 0 {name=l142 lab=PB}
C {devices/lab_pin.sym} 1400 -40 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 1440 20 0 1 {name=l144 lab=D}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 50 0 0 {name=CD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 80 0 1 {name=l145 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -40 0 0 {name=MPI4 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -70 0 1 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 1580 -40 0 1 {name=l147 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 80 0 0 {name=MNI4 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 110 0 1 {name=l148 lab=VSS}
C {devices/lab_pin.sym} 1580 80 0 1 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 1660 20 0 1 {name=l150 lab=DB}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -120 0 0 {name=MPI3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -120 0 0 {name=l151 lab=OK2}
C {devices/lab_pin.sym} 1780 -150 0 1 {name=l152 lab=VDD}
C {devices/lab_pin.sym} 1780 -120 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1780 -80 0 1 {name=l154 lab=NS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -40 0 0 {name=MPI5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -40 0 1 {name=l155 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1760 80 0 0 {name=MNI5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 110 0 1 {name=l156 lab=VSS}
C {devices/lab_pin.sym} 1780 80 0 1 {name=l157 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1860 80 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 80 0 0 {name=l158 lab=OK2}
C {devices/lab_pin.sym} 1880 110 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1880 80 0 1 {name=l160 lab=VSS}
C {devices/iopin.sym} 1960 20 0 0 {name=p3 lab=BIAS_OK}
C {devices/parax_cap.sym} 1300 960 0 0 {name=Cw14 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 1300 950 0 0 {name=l161 lab=D}
C {devices/parax_cap.sym} 1400 960 0 0 {name=Cw15 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 1400 950 0 0 {name=l162 lab=DB}
