v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input conditioning} -40 -300 0 0 0.4 0.4 {}
T {phase latch} 1080 -300 0 0 0.4 0.4 {}
T {zero-seen latch} 2880 -300 0 0 0.4 0.4 {}
T {pfet control} 3730 -300 0 0 0.4 0.4 {}
T {output drivers} 4480 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=ZC}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=LXHI}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=ILIM}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=DONE_ON}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=DONE_OFF}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=DONE_PFET}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=BIAS_OK}
C {devices/iopin.sym} 6000 0 2 0 {name=p11 lab=RUN_ON}
C {devices/iopin.sym} 6000 40 2 0 {name=p12 lab=RUN_OFF}
C {devices/iopin.sym} 6000 80 2 0 {name=p13 lab=ARM}
C {devices/iopin.sym} 6000 120 2 0 {name=p14 lab=CLC_ON}
C {devices/iopin.sym} 6000 160 2 0 {name=p15 lab=N_ON}
C {devices/iopin.sym} 6000 200 2 0 {name=p16 lab=P_ON}
C {devices/iopin.sym} 6000 240 2 0 {name=p17 lab=DAMP}
T {current-limit blanking} -40 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R1 W=0.35 L=122 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l1 lab=CLC_ON}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=VSS}
T {about 120 kohm, with C1 50 to 100 ns} 20 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 0 {name=l3 lab=VSS}
T {1 pF blanking capacitor} 20 280 0 0 0.2 0.2 {}
N 0 130 0 170 {lab=blank_rc}
N 0 170 0 230 {lab=blank_rc}
N 0 170 120 170 {lab=blank_rc}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MB1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 200 0 0 {name=l4 lab=on_b}
C {devices/lab_pin.sym} 120 230 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 120 200 2 0 {name=l6 lab=VSS}
T {minimum, empties C1 in the off phase} 130 215 0 0 0.2 0.2 {}
N 120 170 200 170 {lab=blank_rc}
N 200 170 200 150 {lab=blank_rc}
N 200 150 280 150 {lab=blank_rc}
C {devices/lab_pin.sym} 200 150 0 0 {name=l7 lab=blank_rc}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MB2 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 320 100 2 0 {name=l9 lab=VDD}
T {L=1 limits crowbar on the slow ramp} 330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MB3 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 320 200 2 0 {name=l11 lab=VSS}
T {L=1 like MB2} 330 215 0 0 0.2 0.2 {}
N 280 100 280 200 {lab=blank_rc}
N 320 130 320 170 {lab=blank_done_b}
N 320 150 460 150 {lab=blank_done_b}
C {devices/lab_pin.sym} 390 150 0 0 {name=l12 lab=blank_done_b}
C {sky130_fd_pr/pfet_01v8.sym} 480 100 0 0 {name=MB4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 500 100 2 0 {name=l14 lab=VDD}
T {minimum inverter} 510 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MB5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 230 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 500 200 2 0 {name=l16 lab=VSS}
T {minimum inverter} 510 215 0 0 0.2 0.2 {}
N 460 100 460 200 {lab=blank_done_b}
N 500 130 500 170 {lab=blank_done}
N 500 150 560 150 {lab=blank_done}
C {devices/lab_pin.sym} 560 150 2 0 {name=l17 lab=blank_done}
T {zero-current arming} -40 390 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R2 W=0.35 L=122 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l29 lab=RUN_OFF}
C {devices/lab_pin.sym} -20 500 0 0 {name=l30 lab=VSS}
T {like R1, with C2 about 40 ns} 20 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 660 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 690 0 0 {name=l31 lab=VSS}
T {0.5 pF, covers the zcd settling} 20 680 0 0 0.2 0.2 {}
N 0 530 0 570 {lab=arm_rc}
N 0 570 0 630 {lab=arm_rc}
N 0 570 120 570 {lab=arm_rc}
N 120 570 200 570 {lab=arm_rc}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MD5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 600 0 0 {name=l43 lab=off_b}
C {devices/lab_pin.sym} 120 630 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 120 600 2 0 {name=l45 lab=VSS}
T {minimum, disarms as the off phase ends} 130 615 0 0 0.2 0.2 {}
N 200 570 200 550 {lab=arm_rc}
N 200 550 280 550 {lab=arm_rc}
C {devices/lab_pin.sym} 200 550 0 0 {name=l32 lab=arm_rc}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MD1 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 320 500 2 0 {name=l34 lab=VDD}
T {L=1 limits crowbar on the slow ramp} 330 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MD2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 320 600 2 0 {name=l36 lab=VSS}
T {L=1 like MD1} 330 615 0 0 0.2 0.2 {}
N 280 500 280 600 {lab=arm_rc}
N 320 530 320 570 {lab=armed_b}
N 320 550 460 550 {lab=armed_b}
C {devices/lab_pin.sym} 390 550 0 0 {name=l37 lab=armed_b}
C {sky130_fd_pr/pfet_01v8.sym} 480 500 0 0 {name=MD3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 500 500 2 0 {name=l39 lab=VDD}
T {minimum inverter} 510 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=MD4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 630 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 500 600 2 0 {name=l41 lab=VSS}
T {minimum inverter} 510 615 0 0 0.2 0.2 {}
N 460 500 460 600 {lab=armed_b}
N 500 530 500 570 {lab=armed}
N 500 550 560 550 {lab=armed}
C {devices/lab_pin.sym} 560 550 2 0 {name=l42 lab=armed}
T {off phase end} 660 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=ME1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 720 100 2 0 {name=l19 lab=VDD}
T {minimum nand} 730 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=ME2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 70 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 840 100 2 0 {name=l21 lab=VDD}
T {minimum nand} 850 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=ME3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 200 2 0 {name=l22 lab=VSS}
T {minimum, one fF load} 730 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=ME4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 720 300 2 0 {name=l24 lab=VSS}
T {minimum nand} 730 315 0 0 0.2 0.2 {}
N 720 130 840 130 {lab=off_end_b}
N 720 130 720 170 {lab=off_end_b}
N 720 150 780 150 {lab=off_end_b}
C {devices/lab_pin.sym} 780 150 2 0 {name=l25 lab=off_end_b}
N 680 100 680 200 {lab=DONE_OFF}
C {devices/lab_pin.sym} 680 100 0 0 {name=l26 lab=DONE_OFF}
C {devices/lab_pin.sym} 800 100 0 0 {name=l27 lab=zero}
C {devices/lab_pin.sym} 680 300 0 0 {name=l28 lab=zero}
N 720 230 720 270 {}
N 720 250 760 250 {}
C {devices/parax_cap.sym} 760 260 0 0 {name=Cw1 gnd=VSS value=1f m=1}
T {on latch, set by EN} 1060 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 1120 100 2 0 {name=l101 lab=VDD}
T {minimum, reset pull-up} 1130 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 100 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 70 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 1240 100 2 0 {name=l103 lab=VDD}
T {minimum, reset pull-up} 1250 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 0 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 1360 0 2 0 {name=l105 lab=VDD}
T {series pair, few fF load} 1370 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 100 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 100 2 0 {name=l106 lab=VDD}
T {series pair, few fF load} 1370 115 0 0 0.2 0.2 {}
N 1360 30 1360 70 {}
N 1360 50 1400 50 {}
C {devices/parax_cap.sym} 1400 60 0 0 {name=Cw2 gnd=VSS value=1f m=1}
N 1120 130 1240 130 {lab=on_b}
N 1240 130 1360 130 {lab=on_b}
N 1120 130 1120 170 {lab=on_b}
N 1120 150 1180 150 {lab=on_b}
C {devices/lab_pin.sym} 1180 150 2 0 {name=l107 lab=on_b}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 200 2 0 {name=l108 lab=VSS}
T {minimum, stack of three} 1130 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 300 2 0 {name=l109 lab=VSS}
T {minimum, stack of three} 1130 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1120 400 2 0 {name=l111 lab=VSS}
T {minimum, set} 1130 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 400 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 430 0 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 1240 400 2 0 {name=l113 lab=VSS}
T {minimum, hold} 1250 415 0 0 0.2 0.2 {}
N 1120 230 1120 270 {}
N 1120 250 1160 250 {}
C {devices/parax_cap.sym} 1160 260 0 0 {name=Cw3 gnd=VSS value=1f m=1}
N 1120 330 1120 370 {}
N 1120 350 1240 350 {}
N 1240 350 1240 370 {}
N 1240 350 1280 350 {}
C {devices/parax_cap.sym} 1280 360 0 0 {name=Cw4 gnd=VSS value=1f m=1}
N 1080 100 1080 200 {lab=off_b}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l114 lab=off_b}
C {devices/lab_pin.sym} 1200 100 0 0 {name=l115 lab=BIAS_OK}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l116 lab=BIAS_OK}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l117 lab=EN}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l118 lab=EN}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l119 lab=RUN_ON}
C {devices/lab_pin.sym} 1200 400 0 0 {name=l120 lab=RUN_ON}
C {sky130_fd_pr/pfet_01v8.sym} 1560 100 0 0 {name=MR1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 70 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1580 100 2 0 {name=l122 lab=VDD}
T {minimum, 10 fF of reset gates} 1590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=MR2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 200 2 0 {name=l123 lab=VDD}
T {minimum, rises in 0.2 ns} 1590 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 1580 300 2 0 {name=l125 lab=VSS}
T {minimum nor} 1590 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=MR4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 1700 300 2 0 {name=l127 lab=VSS}
T {minimum nor} 1710 315 0 0 0.2 0.2 {}
N 1580 130 1580 170 {}
N 1580 150 1620 150 {}
C {devices/parax_cap.sym} 1620 160 0 0 {name=Cw5 gnd=VSS value=1f m=1}
N 1580 230 1580 270 {lab=RUN_ON}
N 1580 250 1700 250 {lab=RUN_ON}
N 1700 250 1700 270 {lab=RUN_ON}
N 1700 250 1760 250 {lab=RUN_ON}
C {devices/lab_pin.sym} 1760 250 2 0 {name=l128 lab=RUN_ON}
N 1540 200 1540 300 {lab=on_b}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l129 lab=on_b}
C {devices/lab_pin.sym} 1540 100 0 0 {name=l130 lab=RUN_OFF}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l131 lab=RUN_OFF}
T {off latch, set at on end} 1910 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 100 0 0 {name=MO1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 70 0 0 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 1970 100 2 0 {name=l133 lab=VDD}
T {minimum, reset pull-up} 1980 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2070 100 0 0 {name=MO2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2090 70 0 0 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 2090 100 2 0 {name=l135 lab=VDD}
T {minimum, reset pull-up} 2100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2190 -60 0 0 {name=MO3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2210 -90 0 0 {name=l136 lab=VDD}
C {devices/lab_pin.sym} 2210 -60 2 0 {name=l137 lab=VDD}
T {series of three, few fF load} 2220 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2190 20 0 0 {name=MO4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2210 20 2 0 {name=l138 lab=VDD}
T {series of three} 2220 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2190 100 0 0 {name=MO5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2210 100 2 0 {name=l139 lab=VDD}
T {series of three} 2220 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2310 100 0 0 {name=MO6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2330 100 2 0 {name=l140 lab=VDD}
T {minimum, beside MO5} 2340 115 0 0 0.2 0.2 {}
N 2210 -30 2210 -10 {}
N 2210 -20 2250 -20 {}
C {devices/parax_cap.sym} 2250 -10 0 0 {name=Cw6 gnd=VSS value=1f m=1}
N 2210 50 2210 70 {}
N 2210 70 2330 70 {}
N 2330 70 2370 70 {}
C {devices/parax_cap.sym} 2370 80 0 0 {name=Cw7 gnd=VSS value=1f m=1}
N 1970 130 2090 130 {lab=off_b}
N 2090 130 2210 130 {lab=off_b}
N 2210 130 2330 130 {lab=off_b}
N 1970 130 1970 170 {lab=off_b}
N 1970 150 2030 150 {lab=off_b}
C {devices/lab_pin.sym} 2030 150 2 0 {name=l141 lab=off_b}
C {sky130_fd_pr/nfet_01v8.sym} 1950 200 0 0 {name=MO7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 200 2 0 {name=l142 lab=VSS}
T {minimum, stack of three} 1980 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 300 0 0 {name=MO8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 300 2 0 {name=l143 lab=VSS}
T {minimum, stack of three} 1980 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 400 0 0 {name=MO9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 430 0 0 {name=l144 lab=VSS}
C {devices/lab_pin.sym} 1970 400 2 0 {name=l145 lab=VSS}
T {minimum, set} 1980 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2070 400 0 0 {name=MO10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2090 430 0 0 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 2090 400 2 0 {name=l147 lab=VSS}
T {minimum, hold} 2100 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2190 400 0 0 {name=MO11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2210 400 2 0 {name=l148 lab=VSS}
T {minimum, set after blanking} 2220 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2190 500 0 0 {name=MO12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2210 530 0 0 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 2210 500 2 0 {name=l150 lab=VSS}
T {minimum, set after blanking} 2220 515 0 0 0.2 0.2 {}
N 1970 230 1970 270 {}
N 1970 250 2010 250 {}
C {devices/parax_cap.sym} 2010 260 0 0 {name=Cw8 gnd=VSS value=1f m=1}
N 1970 330 1970 370 {}
N 1970 350 2090 350 {}
N 2090 350 2090 370 {}
N 2090 350 2210 350 {}
N 2210 350 2210 370 {}
N 2210 350 2250 350 {}
C {devices/parax_cap.sym} 2250 360 0 0 {name=Cw9 gnd=VSS value=1f m=1}
N 2210 430 2210 470 {}
N 2210 450 2250 450 {}
C {devices/parax_cap.sym} 2250 460 0 0 {name=Cw10 gnd=VSS value=1f m=1}
N 1930 100 1930 200 {lab=BIAS_OK}
C {devices/lab_pin.sym} 1930 100 0 0 {name=l151 lab=BIAS_OK}
C {devices/lab_pin.sym} 2050 100 0 0 {name=l152 lab=off_end_b}
C {devices/lab_pin.sym} 1930 300 0 0 {name=l153 lab=off_end_b}
C {devices/lab_pin.sym} 2170 -60 0 0 {name=l154 lab=DONE_ON}
C {devices/lab_pin.sym} 1930 400 0 0 {name=l155 lab=DONE_ON}
C {devices/lab_pin.sym} 2170 20 0 0 {name=l156 lab=ARM}
C {devices/lab_pin.sym} 2050 400 0 0 {name=l157 lab=ARM}
C {devices/lab_pin.sym} 2170 100 0 0 {name=l158 lab=ILIM}
C {devices/lab_pin.sym} 2170 400 0 0 {name=l159 lab=ILIM}
C {devices/lab_pin.sym} 2290 100 0 0 {name=l160 lab=blank_done}
C {devices/lab_pin.sym} 2170 500 0 0 {name=l161 lab=blank_done}
C {sky130_fd_pr/pfet_01v8.sym} 2550 100 0 0 {name=MA1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2570 70 0 0 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 2570 100 2 0 {name=l163 lab=VDD}
T {minimum, zcd arm gates about 10 fF} 2580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2550 200 0 0 {name=MA2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2570 230 0 0 {name=l164 lab=VSS}
C {devices/lab_pin.sym} 2570 200 2 0 {name=l165 lab=VSS}
T {minimum inverter} 2580 215 0 0 0.2 0.2 {}
N 2530 100 2530 200 {lab=off_b}
C {devices/lab_pin.sym} 2530 100 0 0 {name=l166 lab=off_b}
N 2570 130 2570 170 {lab=ARM}
N 2570 150 2630 150 {lab=ARM}
C {devices/lab_pin.sym} 2630 150 2 0 {name=l167 lab=ARM}
T {zero seen, reset when disarmed} 2860 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 100 0 0 {name=MZ1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 70 0 0 {name=l200 lab=VDD}
C {devices/lab_pin.sym} 2920 100 2 0 {name=l201 lab=VDD}
T {minimum, reset pull-up} 2930 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 -100 0 0 {name=MZ2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 -130 0 0 {name=l202 lab=VDD}
C {devices/lab_pin.sym} 3060 -100 2 0 {name=l203 lab=VDD}
T {series of four, only idle edges} 3070 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 -20 0 0 {name=MZ3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 -20 2 0 {name=l204 lab=VDD}
T {series of four} 3070 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 100 0 0 {name=MZ4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 100 2 0 {name=l205 lab=VDD}
T {series of four} 3070 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 60 0 0 {name=MZ5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3200 60 2 0 {name=l206 lab=VDD}
T {series of four} 3210 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 160 0 0 {name=MZ6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3200 160 2 0 {name=l207 lab=VDD}
T {series of four} 3210 175 0 0 0.2 0.2 {}
N 3060 -70 3060 -50 {}
N 3060 -60 3100 -60 {}
C {devices/parax_cap.sym} 3100 -50 0 0 {name=Cw11 gnd=VSS value=1f m=1}
N 3060 10 3060 30 {}
N 3060 30 3060 70 {}
N 3060 30 3200 30 {}
N 3200 30 3240 30 {}
C {devices/parax_cap.sym} 3240 40 0 0 {name=Cw12 gnd=VSS value=1f m=1}
N 3200 90 3200 130 {}
N 3200 110 3240 110 {}
C {devices/parax_cap.sym} 3240 120 0 0 {name=Cw13 gnd=VSS value=1f m=1}
N 2920 130 3060 130 {lab=zero_b}
N 3060 130 3060 190 {lab=zero_b}
N 3060 190 3200 190 {lab=zero_b}
N 2920 130 2920 170 {lab=zero_b}
N 2920 150 2980 150 {lab=zero_b}
C {devices/lab_pin.sym} 2980 150 2 0 {name=l208 lab=zero_b}
C {sky130_fd_pr/nfet_01v8.sym} 2900 200 0 0 {name=MZ7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 200 2 0 {name=l209 lab=VSS}
T {minimum, reset in series} 2930 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 300 0 0 {name=MZ8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 330 0 0 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 2920 300 2 0 {name=l211 lab=VSS}
T {minimum, timer set} 2930 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3020 300 0 0 {name=MZ9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3040 330 0 0 {name=l212 lab=VSS}
C {devices/lab_pin.sym} 3040 300 2 0 {name=l213 lab=VSS}
T {minimum, hold} 3050 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 300 0 0 {name=MZ10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 300 2 0 {name=l214 lab=VSS}
T {minimum, ZC set} 3170 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 400 0 0 {name=MZ11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 430 0 0 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 3160 400 2 0 {name=l216 lab=VSS}
T {minimum, pfet closed} 3170 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3260 400 0 0 {name=MZ12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 430 0 0 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 3280 400 2 0 {name=l218 lab=VSS}
T {minimum, starved pulse} 3290 415 0 0 0.2 0.2 {}
N 2920 230 2920 270 {}
N 2920 250 3040 250 {}
N 3040 250 3040 270 {}
N 3040 250 3160 250 {}
N 3160 250 3160 270 {}
N 3160 250 3200 250 {}
C {devices/parax_cap.sym} 3200 260 0 0 {name=Cw14 gnd=VSS value=1f m=1}
N 3160 330 3160 370 {}
N 3160 350 3280 350 {}
N 3280 350 3280 370 {}
N 3280 350 3320 350 {}
C {devices/parax_cap.sym} 3320 360 0 0 {name=Cw15 gnd=VSS value=1f m=1}
N 2880 100 2880 200 {lab=armed}
C {devices/lab_pin.sym} 2880 100 0 0 {name=l219 lab=armed}
C {devices/lab_pin.sym} 3020 -100 0 0 {name=l220 lab=DONE_PFET}
C {devices/lab_pin.sym} 2880 300 0 0 {name=l221 lab=DONE_PFET}
C {devices/lab_pin.sym} 3020 -20 0 0 {name=l222 lab=zero}
C {devices/lab_pin.sym} 3000 300 0 0 {name=l223 lab=zero}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l224 lab=ZC}
C {devices/lab_pin.sym} 3120 300 0 0 {name=l225 lab=ZC}
C {devices/lab_pin.sym} 3160 60 0 0 {name=l226 lab=P_ON}
C {devices/lab_pin.sym} 3120 400 0 0 {name=l227 lab=P_ON}
C {devices/lab_pin.sym} 3160 160 0 0 {name=l228 lab=DONE_OFF}
C {devices/lab_pin.sym} 3240 400 0 0 {name=l229 lab=DONE_OFF}
C {sky130_fd_pr/pfet_01v8.sym} 3450 100 0 0 {name=MZ13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3470 70 0 0 {name=l230 lab=VDD}
C {devices/lab_pin.sym} 3470 100 2 0 {name=l231 lab=VDD}
T {minimum inverter} 3480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3450 200 0 0 {name=MZ14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3470 230 0 0 {name=l232 lab=VSS}
C {devices/lab_pin.sym} 3470 200 2 0 {name=l233 lab=VSS}
T {minimum inverter} 3480 215 0 0 0.2 0.2 {}
N 3430 100 3430 200 {lab=zero_b}
C {devices/lab_pin.sym} 3430 100 0 0 {name=l234 lab=zero_b}
N 3470 130 3470 170 {lab=zero}
N 3470 150 3530 150 {lab=zero}
C {devices/lab_pin.sym} 3530 150 2 0 {name=l235 lab=zero}
T {pfet latch, set by LXHI} 3710 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3750 100 0 0 {name=MK1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3770 70 0 0 {name=l300 lab=VDD}
C {devices/lab_pin.sym} 3770 100 2 0 {name=l301 lab=VDD}
T {minimum, reset pull-up} 3780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3870 100 0 0 {name=MK2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3890 70 0 0 {name=l302 lab=VDD}
C {devices/lab_pin.sym} 3890 100 2 0 {name=l303 lab=VDD}
T {minimum, reset pull-up} 3900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3990 20 0 0 {name=MK3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4010 -10 0 0 {name=l304 lab=VDD}
C {devices/lab_pin.sym} 4010 20 2 0 {name=l305 lab=VDD}
T {series pair, few fF load} 4020 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3990 100 0 0 {name=MK4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4010 100 2 0 {name=l306 lab=VDD}
T {series pair} 4020 115 0 0 0.2 0.2 {}
N 4010 50 4010 70 {}
N 4010 60 4050 60 {}
C {devices/parax_cap.sym} 4050 70 0 0 {name=Cw16 gnd=VSS value=1f m=1}
N 3770 130 3890 130 {lab=pfet_b}
N 3890 130 4010 130 {lab=pfet_b}
N 3770 130 3770 170 {lab=pfet_b}
N 3770 150 3830 150 {lab=pfet_b}
C {devices/lab_pin.sym} 3830 150 2 0 {name=l307 lab=pfet_b}
C {sky130_fd_pr/nfet_01v8.sym} 3750 200 0 0 {name=MK5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3770 200 2 0 {name=l308 lab=VSS}
T {minimum, stack of three} 3780 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3750 300 0 0 {name=MK6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3770 300 2 0 {name=l309 lab=VSS}
T {minimum, stack of three} 3780 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3750 400 0 0 {name=MK7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3770 430 0 0 {name=l310 lab=VSS}
C {devices/lab_pin.sym} 3770 400 2 0 {name=l311 lab=VSS}
T {minimum, LXHI set} 3780 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3870 400 0 0 {name=MK8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3890 430 0 0 {name=l312 lab=VSS}
C {devices/lab_pin.sym} 3890 400 2 0 {name=l313 lab=VSS}
T {minimum, hold} 3900 415 0 0 0.2 0.2 {}
N 3770 230 3770 270 {}
N 3770 250 3810 250 {}
C {devices/parax_cap.sym} 3810 260 0 0 {name=Cw17 gnd=VSS value=1f m=1}
N 3770 330 3770 370 {}
N 3770 350 3890 350 {}
N 3890 350 3890 370 {}
N 3890 350 3930 350 {}
C {devices/parax_cap.sym} 3930 360 0 0 {name=Cw18 gnd=VSS value=1f m=1}
N 3730 100 3730 200 {lab=RUN_OFF}
C {devices/lab_pin.sym} 3730 100 0 0 {name=l314 lab=RUN_OFF}
C {devices/lab_pin.sym} 3850 100 0 0 {name=l315 lab=zero_b}
C {devices/lab_pin.sym} 3730 300 0 0 {name=l316 lab=zero_b}
C {devices/lab_pin.sym} 3970 20 0 0 {name=l317 lab=LXHI}
C {devices/lab_pin.sym} 3730 400 0 0 {name=l318 lab=LXHI}
C {devices/lab_pin.sym} 3970 100 0 0 {name=l319 lab=P_ON}
C {devices/lab_pin.sym} 3850 400 0 0 {name=l320 lab=P_ON}
C {sky130_fd_pr/pfet_01v8.sym} 4200 100 0 0 {name=MK9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 70 0 0 {name=l321 lab=VDD}
C {devices/lab_pin.sym} 4220 100 2 0 {name=l322 lab=VDD}
T {minimum, 20 fF driver input} 4230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=MK10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 230 0 0 {name=l323 lab=VSS}
C {devices/lab_pin.sym} 4220 200 2 0 {name=l324 lab=VSS}
T {minimum inverter} 4230 215 0 0 0.2 0.2 {}
N 4180 100 4180 200 {lab=pfet_b}
C {devices/lab_pin.sym} 4180 100 0 0 {name=l325 lab=pfet_b}
N 4220 130 4220 170 {lab=P_ON}
N 4220 150 4280 150 {lab=P_ON}
C {devices/lab_pin.sym} 4280 150 2 0 {name=l326 lab=P_ON}
C {sky130_fd_pr/pfet_01v8.sym} 4500 100 0 0 {name=MQ1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 70 0 0 {name=l400 lab=VDD}
C {devices/lab_pin.sym} 4520 100 2 0 {name=l401 lab=VDD}
T {minimum, 10 fF of reset gates} 4530 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 200 0 0 {name=MQ2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 200 2 0 {name=l402 lab=VDD}
T {minimum, rises in 0.2 ns} 4530 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 300 0 0 {name=MQ3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 330 0 0 {name=l403 lab=VSS}
C {devices/lab_pin.sym} 4520 300 2 0 {name=l404 lab=VSS}
T {minimum nor} 4530 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4620 300 0 0 {name=MQ4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4640 330 0 0 {name=l405 lab=VSS}
C {devices/lab_pin.sym} 4640 300 2 0 {name=l406 lab=VSS}
T {minimum nor} 4650 315 0 0 0.2 0.2 {}
N 4520 130 4520 170 {}
N 4520 150 4560 150 {}
C {devices/parax_cap.sym} 4560 160 0 0 {name=Cw19 gnd=VSS value=1f m=1}
N 4520 230 4520 270 {lab=RUN_OFF}
N 4520 250 4640 250 {lab=RUN_OFF}
N 4640 250 4640 270 {lab=RUN_OFF}
N 4640 250 4700 250 {lab=RUN_OFF}
C {devices/lab_pin.sym} 4700 250 2 0 {name=l407 lab=RUN_OFF}
N 4480 200 4480 300 {lab=off_b}
C {devices/lab_pin.sym} 4480 200 0 0 {name=l408 lab=off_b}
C {devices/lab_pin.sym} 4480 100 0 0 {name=l409 lab=RUN_ON}
C {devices/lab_pin.sym} 4600 300 0 0 {name=l410 lab=RUN_ON}
C {sky130_fd_pr/pfet_01v8.sym} 4850 100 0 0 {name=MQ5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4870 70 0 0 {name=l411 lab=VDD}
C {devices/lab_pin.sym} 4870 100 2 0 {name=l412 lab=VDD}
T {minimum, 20 fF driver input} 4880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4850 200 0 0 {name=MQ6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4870 200 2 0 {name=l413 lab=VDD}
T {minimum, rises in 0.3 ns} 4880 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4850 300 0 0 {name=MQ7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4870 330 0 0 {name=l414 lab=VSS}
C {devices/lab_pin.sym} 4870 300 2 0 {name=l415 lab=VSS}
T {minimum nor} 4880 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4970 300 0 0 {name=MQ8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4990 330 0 0 {name=l416 lab=VSS}
C {devices/lab_pin.sym} 4990 300 2 0 {name=l417 lab=VSS}
T {minimum nor} 5000 315 0 0 0.2 0.2 {}
N 4870 130 4870 170 {}
N 4870 150 4910 150 {}
C {devices/parax_cap.sym} 4910 160 0 0 {name=Cw20 gnd=VSS value=1f m=1}
N 4870 230 4870 270 {lab=N_ON}
N 4870 250 4990 250 {lab=N_ON}
N 4990 250 4990 270 {lab=N_ON}
N 4990 250 5050 250 {lab=N_ON}
C {devices/lab_pin.sym} 5050 250 2 0 {name=l418 lab=N_ON}
N 4830 200 4830 300 {lab=on_b}
C {devices/lab_pin.sym} 4830 200 0 0 {name=l419 lab=on_b}
C {devices/lab_pin.sym} 4830 100 0 0 {name=l420 lab=RUN_OFF}
C {devices/lab_pin.sym} 4950 300 0 0 {name=l421 lab=RUN_OFF}
C {sky130_fd_pr/pfet_01v8.sym} 5200 100 0 0 {name=MQ9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 70 0 0 {name=l422 lab=VDD}
C {devices/lab_pin.sym} 5220 100 2 0 {name=l423 lab=VDD}
T {minimum, clc enable and R1} 5230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 200 0 0 {name=MQ10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 230 0 0 {name=l424 lab=VSS}
C {devices/lab_pin.sym} 5220 200 2 0 {name=l425 lab=VSS}
T {minimum inverter} 5230 215 0 0 0.2 0.2 {}
N 5180 100 5180 200 {lab=on_b}
C {devices/lab_pin.sym} 5180 100 0 0 {name=l426 lab=on_b}
N 5220 130 5220 170 {lab=CLC_ON}
N 5220 150 5280 150 {lab=CLC_ON}
C {devices/lab_pin.sym} 5280 150 2 0 {name=l427 lab=CLC_ON}
T {anti-ring, idle only} 5410 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5450 100 0 0 {name=MQ11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5470 70 0 0 {name=l428 lab=VDD}
C {devices/lab_pin.sym} 5470 100 2 0 {name=l429 lab=VDD}
T {minimum, idle edges are slow} 5480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5450 200 0 0 {name=MQ12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5470 200 2 0 {name=l430 lab=VDD}
T {series of three} 5480 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5450 300 0 0 {name=MQ13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5470 300 2 0 {name=l431 lab=VDD}
T {series of three} 5480 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5450 400 0 0 {name=MQ14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5470 430 0 0 {name=l432 lab=VSS}
C {devices/lab_pin.sym} 5470 400 2 0 {name=l433 lab=VSS}
T {minimum nor} 5480 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5570 400 0 0 {name=MQ15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5590 430 0 0 {name=l434 lab=VSS}
C {devices/lab_pin.sym} 5590 400 2 0 {name=l435 lab=VSS}
T {minimum nor} 5600 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5690 400 0 0 {name=MQ16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5710 430 0 0 {name=l436 lab=VSS}
C {devices/lab_pin.sym} 5710 400 2 0 {name=l437 lab=VSS}
T {minimum nor} 5720 415 0 0 0.2 0.2 {}
N 5470 130 5470 170 {}
N 5470 150 5510 150 {}
C {devices/parax_cap.sym} 5510 160 0 0 {name=Cw21 gnd=VSS value=1f m=1}
N 5470 230 5470 270 {}
N 5470 250 5510 250 {}
C {devices/parax_cap.sym} 5510 260 0 0 {name=Cw22 gnd=VSS value=1f m=1}
N 5470 330 5470 370 {lab=DAMP}
N 5470 350 5590 350 {lab=DAMP}
N 5590 350 5590 370 {lab=DAMP}
N 5590 350 5710 350 {lab=DAMP}
N 5710 350 5710 370 {lab=DAMP}
N 5710 350 5770 350 {lab=DAMP}
C {devices/lab_pin.sym} 5770 350 2 0 {name=l438 lab=DAMP}
C {devices/lab_pin.sym} 5430 100 0 0 {name=l439 lab=EN}
C {devices/lab_pin.sym} 5430 400 0 0 {name=l440 lab=EN}
C {devices/lab_pin.sym} 5430 200 0 0 {name=l441 lab=ARM}
C {devices/lab_pin.sym} 5550 400 0 0 {name=l442 lab=ARM}
C {devices/lab_pin.sym} 5430 300 0 0 {name=l443 lab=CLC_ON}
C {devices/lab_pin.sym} 5670 400 0 0 {name=l444 lab=CLC_ON}
T {wire loads} -400 810 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} -400 950 0 0 {name=l500 lab=VDD}
C {devices/parax_cap.sym} -400 960 0 0 {name=Cw23 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} -250 950 0 0 {name=l501 lab=EN}
C {devices/parax_cap.sym} -250 960 0 0 {name=Cw24 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} -100 950 0 0 {name=l502 lab=ZC}
C {devices/parax_cap.sym} -100 960 0 0 {name=Cw25 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 50 950 0 0 {name=l503 lab=LXHI}
C {devices/parax_cap.sym} 50 960 0 0 {name=Cw26 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 200 950 0 0 {name=l504 lab=ILIM}
C {devices/parax_cap.sym} 200 960 0 0 {name=Cw27 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 350 950 0 0 {name=l505 lab=DONE_ON}
C {devices/parax_cap.sym} 350 960 0 0 {name=Cw28 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 500 950 0 0 {name=l506 lab=DONE_OFF}
C {devices/parax_cap.sym} 500 960 0 0 {name=Cw29 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 650 950 0 0 {name=l507 lab=DONE_PFET}
C {devices/parax_cap.sym} 650 960 0 0 {name=Cw30 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 800 950 0 0 {name=l508 lab=BIAS_OK}
C {devices/parax_cap.sym} 800 960 0 0 {name=Cw31 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 950 950 0 0 {name=l509 lab=blank_rc}
C {devices/parax_cap.sym} 950 960 0 0 {name=Cw32 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1100 950 0 0 {name=l510 lab=blank_done_b}
C {devices/parax_cap.sym} 1100 960 0 0 {name=Cw33 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1250 950 0 0 {name=l511 lab=blank_done}
C {devices/parax_cap.sym} 1250 960 0 0 {name=Cw34 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1400 950 0 0 {name=l512 lab=off_end_b}
C {devices/parax_cap.sym} 1400 960 0 0 {name=Cw35 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1550 950 0 0 {name=l513 lab=on_b}
C {devices/parax_cap.sym} 1550 960 0 0 {name=Cw36 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1700 950 0 0 {name=l514 lab=off_b}
C {devices/parax_cap.sym} 1700 960 0 0 {name=Cw37 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1850 950 0 0 {name=l515 lab=zero_b}
C {devices/parax_cap.sym} 1850 960 0 0 {name=Cw38 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 2000 950 0 0 {name=l516 lab=zero}
C {devices/parax_cap.sym} 2000 960 0 0 {name=Cw39 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 2150 950 0 0 {name=l517 lab=pfet_b}
C {devices/parax_cap.sym} 2150 960 0 0 {name=Cw40 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 2300 950 0 0 {name=l518 lab=RUN_ON}
C {devices/parax_cap.sym} 2300 960 0 0 {name=Cw41 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 2450 950 0 0 {name=l519 lab=RUN_OFF}
C {devices/parax_cap.sym} 2450 960 0 0 {name=Cw42 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 2600 950 0 0 {name=l520 lab=ARM}
C {devices/parax_cap.sym} 2600 960 0 0 {name=Cw43 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 2750 950 0 0 {name=l521 lab=CLC_ON}
C {devices/parax_cap.sym} 2750 960 0 0 {name=Cw44 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 2900 950 0 0 {name=l522 lab=N_ON}
C {devices/parax_cap.sym} 2900 960 0 0 {name=Cw45 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 3050 950 0 0 {name=l523 lab=P_ON}
C {devices/parax_cap.sym} 3050 960 0 0 {name=Cw46 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 3200 950 0 0 {name=l524 lab=DAMP}
C {devices/parax_cap.sym} 3200 960 0 0 {name=Cw47 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 3350 950 0 0 {name=l525 lab=arm_rc}
C {devices/parax_cap.sym} 3350 960 0 0 {name=Cw48 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 3500 950 0 0 {name=l526 lab=armed_b}
C {devices/parax_cap.sym} 3500 960 0 0 {name=Cw49 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 3650 950 0 0 {name=l527 lab=armed}
C {devices/parax_cap.sym} 3650 960 0 0 {name=Cw50 gnd=VSS value=1f m=1}
