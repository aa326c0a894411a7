v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -300 0 0 {name=p3 lab=IB}
C {devices/iopin.sym} -400 -250 0 0 {name=p4 lab=RUN_ON}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=RUN_OFF}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=DONE_ON}
C {devices/iopin.sym} -400 -100 0 0 {name=p7 lab=DONE_OFF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CB1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=IB}
T {bypass holds IB against switching kicks} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CB2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MSD L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=SD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
T {always on, copies the switch drop} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPD L=2 W=1.15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=SD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=IB}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {W=1.15 gives each unit about 3 IB} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPRON L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 lab=RUN_ON}
C {devices/lab_pin.sym} 820 30 0 0 {name=l15 lab=RUNB_ON}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNRON L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=RUNB_ON}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=RUN_ON}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MSWON L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=RUNB_ON}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=SON}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=VDD}
T {W=1 per mirror unit, like MSD} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MPON1 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l25 lab=SON}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l26 lab=IB}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l27 lab=TON}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l28 lab=VDD}
T {3 units W=4 L=2, short L turns on fast} 1340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MPON2 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l29 lab=SON}
C {devices/lab_pin.sym} -20 200 0 0 {name=l30 lab=IB}
C {devices/lab_pin.sym} 20 230 0 0 {name=l31 lab=TON}
C {devices/lab_pin.sym} 20 200 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MPON3 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l33 lab=SON}
C {devices/lab_pin.sym} 180 200 0 0 {name=l34 lab=IB}
C {devices/lab_pin.sym} 220 230 0 0 {name=l35 lab=TON}
C {devices/lab_pin.sym} 220 200 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MXON1 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l37 lab=SON}
C {devices/lab_pin.sym} 380 200 0 0 {name=l38 lab=IB}
C {devices/lab_pin.sym} 420 230 0 0 {name=l39 lab=SON}
C {devices/lab_pin.sym} 420 200 0 0 {name=l40 lab=VDD}
T {dummies, both halves switch 8 units} 340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MXON2 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l41 lab=SON}
C {devices/lab_pin.sym} 580 200 0 0 {name=l42 lab=IB}
C {devices/lab_pin.sym} 620 230 0 0 {name=l43 lab=SON}
C {devices/lab_pin.sym} 620 200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MXON3 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l45 lab=SON}
C {devices/lab_pin.sym} 780 200 0 0 {name=l46 lab=IB}
C {devices/lab_pin.sym} 820 230 0 0 {name=l47 lab=SON}
C {devices/lab_pin.sym} 820 200 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=MXON4 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l49 lab=SON}
C {devices/lab_pin.sym} 980 200 0 0 {name=l50 lab=IB}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l51 lab=SON}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MXON5 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l53 lab=SON}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l54 lab=IB}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l55 lab=SON}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MRSON L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l57 lab=TON}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l58 lab=RUNB_ON}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l60 lab=VSS}
T {reset, clears 14 pF within the off phase} 1340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CON1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l61 lab=TON}
C {devices/lab_pin.sym} 0 430 0 0 {name=l62 lab=VSS}
T {24 units of 590 fF} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CON2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 0 {name=l63 lab=TON}
C {devices/lab_pin.sym} 200 430 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CON3 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=l65 lab=TON}
C {devices/lab_pin.sym} 400 430 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CON4 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 0 {name=l67 lab=TON}
C {devices/lab_pin.sym} 600 430 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CON5 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l69 lab=TON}
C {devices/lab_pin.sym} 800 430 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=CON6 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l71 lab=TON}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CON7 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l73 lab=TON}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=CON8 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l75 lab=TON}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CON9 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l77 lab=TON}
C {devices/lab_pin.sym} 0 630 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=CON10 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 0 {name=l79 lab=TON}
C {devices/lab_pin.sym} 200 630 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CON11 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 0 {name=l81 lab=TON}
C {devices/lab_pin.sym} 400 630 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=CON12 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l83 lab=TON}
C {devices/lab_pin.sym} 600 630 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CON13 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l85 lab=TON}
C {devices/lab_pin.sym} 800 630 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=CON14 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l87 lab=TON}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CON15 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l89 lab=TON}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=CON16 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l91 lab=TON}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CON17 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l93 lab=TON}
C {devices/lab_pin.sym} 0 830 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=CON18 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 0 {name=l95 lab=TON}
C {devices/lab_pin.sym} 200 830 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=CON19 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 770 0 0 {name=l97 lab=TON}
C {devices/lab_pin.sym} 400 830 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=CON20 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 0 {name=l99 lab=TON}
C {devices/lab_pin.sym} 600 830 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=CON21 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 0 {name=l101 lab=TON}
C {devices/lab_pin.sym} 800 830 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=CON22 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l103 lab=TON}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=CON23 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l105 lab=TON}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=CON24 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l107 lab=TON}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MDON L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l109 lab=DON}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l110 lab=TON}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l112 lab=VSS}
T {wide lvt keeps the fast-ramp overdrive small} -60 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=MLON L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l114 lab=IB}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l115 lab=DON}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l116 lab=VDD}
T {load near 1 uA, no current while reset} 140 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MPAON L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l118 lab=DON}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l119 lab=DONA}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l120 lab=VDD}
T {skewed high to trip early} 340 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MNAON L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l121 lab=DONA}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l122 lab=DON}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MFBON L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l125 lab=DON}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l126 lab=DONA}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l127 lab=DONF}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l128 lab=VSS}
T {snaps the edge, holds DONE until RUN falls} 740 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MFEON L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l129 lab=DONF}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l130 lab=RUN_ON}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MPBON L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l134 lab=DONA}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l135 lab=DONB}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l136 lab=VDD}
T {trips late, after the snap} 1140 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MNBON L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l137 lab=DONB}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l138 lab=DONA}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPCON L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l141 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l142 lab=DONB}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l143 lab=DONE_ON}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MNCON L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l145 lab=DONE_ON}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l146 lab=DONB}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MPROFF L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l150 lab=RUN_OFF}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l151 lab=RUNB_OFF}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNROFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l153 lab=RUNB_OFF}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l154 lab=RUN_OFF}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MSWOFF L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l158 lab=RUNB_OFF}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l159 lab=SOFF}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1200 0 0 {name=MPOFF1 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l161 lab=SOFF}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l162 lab=IB}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l163 lab=TOFF}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l164 lab=VDD}
T {8 units W=4 L=2, short L turns on fast} 940 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MPOFF2 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l165 lab=SOFF}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l166 lab=IB}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l167 lab=TOFF}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1200 0 0 {name=MPOFF3 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l169 lab=SOFF}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l170 lab=IB}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l171 lab=TOFF}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MPOFF4 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l173 lab=SOFF}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l174 lab=IB}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l175 lab=TOFF}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1400 0 0 {name=MPOFF5 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l177 lab=SOFF}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l178 lab=IB}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l179 lab=TOFF}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1400 0 0 {name=MPOFF6 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l181 lab=SOFF}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l182 lab=IB}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l183 lab=TOFF}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l184 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1400 0 0 {name=MPOFF7 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l185 lab=SOFF}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l186 lab=IB}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l187 lab=TOFF}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l188 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1400 0 0 {name=MPOFF8 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l189 lab=SOFF}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l190 lab=IB}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l191 lab=TOFF}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l192 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=MRSOFF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1370 0 0 {name=l193 lab=TOFF}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l194 lab=RUNB_OFF}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l196 lab=VSS}
T {reset} 940 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1400 0 0 {name=COFF1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l197 lab=TOFF}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l198 lab=VSS}
T {1 unit of 590 fF} 1140 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1400 0 0 {name=MDOFF L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l199 lab=DOFF}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l200 lab=TOFF}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l202 lab=VSS}
T {same detector as the on half} 1340 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MLOFF L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l203 lab=VDD}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l204 lab=IB}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l205 lab=DOFF}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l206 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MPAOFF L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l208 lab=DOFF}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l209 lab=DOFFA}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l210 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MNAOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l211 lab=DOFFA}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l212 lab=DOFF}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MFBOFF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l215 lab=DOFF}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l216 lab=DOFFA}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l217 lab=DOFFF}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l218 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MFEOFF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l219 lab=DOFFF}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l220 lab=RUN_OFF}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MPBOFF L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l223 lab=VDD}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l224 lab=DOFFA}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=l225 lab=DOFFB}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l226 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MNBOFF L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l227 lab=DOFFB}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l228 lab=DOFFA}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l229 lab=VSS}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l230 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1600 0 0 {name=MPCOFF L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l231 lab=VDD}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l232 lab=DOFFB}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l233 lab=DONE_OFF}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l234 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNCOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l235 lab=DONE_OFF}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l236 lab=DOFFB}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l237 lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l238 lab=VSS}
C {devices/parax_cap.sym} 0 2200 0 0 {name=Cw1 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 0 2190 0 0 {name=l239 lab=DOFF}
C {devices/parax_cap.sym} 150 2200 0 0 {name=Cw2 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 150 2190 0 0 {name=l240 lab=DOFFA}
C {devices/parax_cap.sym} 300 2200 0 0 {name=Cw3 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 300 2190 0 0 {name=l241 lab=DOFFB}
C {devices/parax_cap.sym} 450 2200 0 0 {name=Cw4 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 450 2190 0 0 {name=l242 lab=DOFFF}
C {devices/parax_cap.sym} 600 2200 0 0 {name=Cw5 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 600 2190 0 0 {name=l243 lab=DON}
C {devices/parax_cap.sym} 750 2200 0 0 {name=Cw6 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 750 2190 0 0 {name=l244 lab=DONA}
C {devices/parax_cap.sym} 900 2200 0 0 {name=Cw7 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 900 2190 0 0 {name=l245 lab=DONB}
C {devices/parax_cap.sym} 1050 2200 0 0 {name=Cw8 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1050 2190 0 0 {name=l246 lab=DONE_OFF}
C {devices/parax_cap.sym} 1200 2200 0 0 {name=Cw9 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1200 2190 0 0 {name=l247 lab=DONE_ON}
C {devices/parax_cap.sym} 1350 2200 0 0 {name=Cw10 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1350 2190 0 0 {name=l248 lab=DONF}
C {devices/parax_cap.sym} 0 2300 0 0 {name=Cw11 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 0 2290 0 0 {name=l249 lab=IB}
C {devices/parax_cap.sym} 150 2300 0 0 {name=Cw12 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 150 2290 0 0 {name=l250 lab=RUNB_OFF}
C {devices/parax_cap.sym} 300 2300 0 0 {name=Cw13 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 300 2290 0 0 {name=l251 lab=RUNB_ON}
C {devices/parax_cap.sym} 450 2300 0 0 {name=Cw14 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 450 2290 0 0 {name=l252 lab=SD}
C {devices/parax_cap.sym} 600 2300 0 0 {name=Cw15 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 600 2290 0 0 {name=l253 lab=SOFF}
C {devices/parax_cap.sym} 750 2300 0 0 {name=Cw16 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 750 2290 0 0 {name=l254 lab=SON}
C {devices/parax_cap.sym} 900 2300 0 0 {name=Cw17 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 900 2290 0 0 {name=l255 lab=TOFF}
C {devices/parax_cap.sym} 1050 2300 0 0 {name=Cw18 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 1050 2290 0 0 {name=l256 lab=TON}
