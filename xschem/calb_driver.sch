v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} -400 -920 0 0 {name=p3 lab=PGND}
C {devices/iopin.sym} -400 -880 0 0 {name=p4 lab=N_ON}
C {devices/iopin.sym} -400 -840 0 0 {name=p5 lab=P_ON}
C {devices/iopin.sym} -400 -800 0 0 {name=p6 lab=DAMP}
C {devices/iopin.sym} -400 -760 0 0 {name=p7 lab=NG}
C {devices/iopin.sym} -400 -720 0 0 {name=p8 lab=PG}
C {devices/iopin.sym} -400 -680 0 0 {name=p9 lab=DG}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MI1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 330 0 0 {name=l2 lab=n_on_b}
C {devices/lab_pin.sym} -20 300 0 0 {name=l3 lab=N_ON}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 lab=VDD}
T {small input loads the steering gate} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=MI1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 270 0 0 {name=l5 lab=n_on_b}
C {devices/lab_pin.sym} 340 330 0 0 {name=l6 lab=PGND}
C {devices/lab_pin.sym} 300 300 0 0 {name=l7 lab=N_ON}
C {devices/lab_pin.sym} 340 300 0 0 {name=l8 lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 640 300 0 0 {name=MI2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 270 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 660 330 0 0 {name=l10 lab=p_on_b}
C {devices/lab_pin.sym} 620 300 0 0 {name=l11 lab=P_ON}
C {devices/lab_pin.sym} 660 300 0 0 {name=l12 lab=VDD}
T {small input loads the steering gate} 680 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=MI2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 0 {name=l13 lab=p_on_b}
C {devices/lab_pin.sym} 980 330 0 0 {name=l14 lab=PGND}
C {devices/lab_pin.sym} 940 300 0 0 {name=l15 lab=P_ON}
C {devices/lab_pin.sym} 980 300 0 0 {name=l16 lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 1280 300 0 0 {name=MI3p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l18 lab=damp_b}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l19 lab=DAMP}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l20 lab=VDD}
T {small input loads the steering gate} 1320 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MI3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l21 lab=damp_b}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l22 lab=PGND}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l23 lab=DAMP}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l24 lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 1920 300 0 0 {name=MS1p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 270 0 0 {name=l25 lab=VOUT}
C {devices/lab_pin.sym} 1940 330 0 0 {name=l26 lab=pg_low}
C {devices/lab_pin.sym} 1900 300 0 0 {name=l27 lab=PG}
C {devices/lab_pin.sym} 1940 300 0 0 {name=l28 lab=VOUT}
T {high trip point, reads PG near VOUT} 1960 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 300 0 0 {name=MS1n L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 270 0 0 {name=l29 lab=pg_low}
C {devices/lab_pin.sym} 2260 330 0 0 {name=l30 lab=PGND}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l31 lab=PG}
C {devices/lab_pin.sym} 2260 300 0 0 {name=l32 lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 2560 300 0 0 {name=MS2p0 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 270 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 2580 330 0 0 {name=l34 lab=MS2_s0}
C {devices/lab_pin.sym} 2540 300 0 0 {name=l35 lab=pg_low}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l36 lab=VDD}
T {pfet open and DG low} 2600 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 300 0 0 {name=MS2p1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 270 0 0 {name=l37 lab=MS2_s0}
C {devices/lab_pin.sym} 2900 330 0 0 {name=l38 lab=ng_ok}
C {devices/lab_pin.sym} 2860 300 0 0 {name=l39 lab=DG}
C {devices/lab_pin.sym} 2900 300 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MS2n0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 0 {name=l41 lab=ng_ok}
C {devices/lab_pin.sym} 20 650 0 0 {name=l42 lab=PGND}
C {devices/lab_pin.sym} -20 620 0 0 {name=l43 lab=pg_low}
C {devices/lab_pin.sym} 20 620 0 0 {name=l44 lab=PGND}
C {sky130_fd_pr/nfet_01v8.sym} 320 620 0 0 {name=MS2n1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 590 0 0 {name=l45 lab=ng_ok}
C {devices/lab_pin.sym} 340 650 0 0 {name=l46 lab=PGND}
C {devices/lab_pin.sym} 300 620 0 0 {name=l47 lab=DG}
C {devices/lab_pin.sym} 340 620 0 0 {name=l48 lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 640 620 0 0 {name=MS3p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 590 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 660 650 0 0 {name=l50 lab=ng_wait}
C {devices/lab_pin.sym} 620 620 0 0 {name=l51 lab=ng_ok}
C {devices/lab_pin.sym} 660 620 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 620 0 0 {name=MS3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 590 0 0 {name=l53 lab=ng_wait}
C {devices/lab_pin.sym} 980 650 0 0 {name=l54 lab=PGND}
C {devices/lab_pin.sym} 940 620 0 0 {name=l55 lab=ng_ok}
C {devices/lab_pin.sym} 980 620 0 0 {name=l56 lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 1280 620 0 0 {name=MD1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 590 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1300 650 0 0 {name=l58 lab=dly_top}
C {devices/lab_pin.sym} 1260 620 0 0 {name=l59 lab=ng_wait}
C {devices/lab_pin.sym} 1300 620 0 0 {name=l60 lab=VDD}
T {charges the dead-time delay} 1320 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 620 0 0 {name=RD1 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 590 0 0 {name=l61 lab=dly_top}
C {devices/lab_pin.sym} 1600 650 0 0 {name=l62 lab=ng_go}
C {devices/lab_pin.sym} 1580 620 0 0 {name=l63 lab=PGND}
T {dead time 0.69 RC} 1640 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 620 0 0 {name=MD2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 590 0 0 {name=l64 lab=ng_go}
C {devices/lab_pin.sym} 1940 650 0 0 {name=l65 lab=PGND}
C {devices/lab_pin.sym} 1900 620 0 0 {name=l66 lab=ng_wait}
C {devices/lab_pin.sym} 1940 620 0 0 {name=l67 lab=PGND}
T {fast reset of the delay} 1960 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 620 0 0 {name=CD1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 590 0 0 {name=l68 lab=ng_go}
C {devices/lab_pin.sym} 2240 650 0 0 {name=l69 lab=PGND}
T {140 fF, with RD1 about 6.5 ns} 2280 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 620 0 0 {name=MD3p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 590 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 2580 650 0 0 {name=l71 lab=ng_go_b}
C {devices/lab_pin.sym} 2540 620 0 0 {name=l72 lab=ng_go}
C {devices/lab_pin.sym} 2580 620 0 0 {name=l73 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2880 620 0 0 {name=MD3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 590 0 0 {name=l74 lab=ng_go_b}
C {devices/lab_pin.sym} 2900 650 0 0 {name=l75 lab=PGND}
C {devices/lab_pin.sym} 2860 620 0 0 {name=l76 lab=ng_go}
C {devices/lab_pin.sym} 2900 620 0 0 {name=l77 lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 0 940 0 0 {name=MN1p0 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 20 970 0 0 {name=l79 lab=MN1_s0}
C {devices/lab_pin.sym} -20 940 0 0 {name=l80 lab=ng_go_b}
C {devices/lab_pin.sym} 20 940 0 0 {name=l81 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 940 0 0 {name=MN1p1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 910 0 0 {name=l82 lab=MN1_s0}
C {devices/lab_pin.sym} 340 970 0 0 {name=l83 lab=ng_in}
C {devices/lab_pin.sym} 300 940 0 0 {name=l84 lab=n_on_b}
C {devices/lab_pin.sym} 340 940 0 0 {name=l85 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 940 0 0 {name=MN1n0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 910 0 0 {name=l86 lab=ng_in}
C {devices/lab_pin.sym} 660 970 0 0 {name=l87 lab=PGND}
C {devices/lab_pin.sym} 620 940 0 0 {name=l88 lab=ng_go_b}
C {devices/lab_pin.sym} 660 940 0 0 {name=l89 lab=PGND}
C {sky130_fd_pr/nfet_01v8.sym} 960 940 0 0 {name=MN1n1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 910 0 0 {name=l90 lab=ng_in}
C {devices/lab_pin.sym} 980 970 0 0 {name=l91 lab=PGND}
C {devices/lab_pin.sym} 940 940 0 0 {name=l92 lab=n_on_b}
C {devices/lab_pin.sym} 980 940 0 0 {name=l93 lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 1280 940 0 0 {name=MN2p L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 910 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 1300 970 0 0 {name=l95 lab=ng_1}
C {devices/lab_pin.sym} 1260 940 0 0 {name=l96 lab=ng_in}
C {devices/lab_pin.sym} 1300 940 0 0 {name=l97 lab=VDD}
T {taper about 4 per stage} 1320 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 940 0 0 {name=MN2n L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 910 0 0 {name=l98 lab=ng_1}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l99 lab=PGND}
C {devices/lab_pin.sym} 1580 940 0 0 {name=l100 lab=ng_in}
C {devices/lab_pin.sym} 1620 940 0 0 {name=l101 lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 1920 940 0 0 {name=MN3p L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 910 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 1940 970 0 0 {name=l103 lab=ng_2}
C {devices/lab_pin.sym} 1900 940 0 0 {name=l104 lab=ng_1}
C {devices/lab_pin.sym} 1940 940 0 0 {name=l105 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 940 0 0 {name=MN3n L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 910 0 0 {name=l106 lab=ng_2}
C {devices/lab_pin.sym} 2260 970 0 0 {name=l107 lab=PGND}
C {devices/lab_pin.sym} 2220 940 0 0 {name=l108 lab=ng_1}
C {devices/lab_pin.sym} 2260 940 0 0 {name=l109 lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 2560 940 0 0 {name=MN4p L=0.15 W=18 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 910 0 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 2580 970 0 0 {name=l111 lab=ng_3}
C {devices/lab_pin.sym} 2540 940 0 0 {name=l112 lab=ng_2}
C {devices/lab_pin.sym} 2580 940 0 0 {name=l113 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2880 940 0 0 {name=MN4n L=0.15 W=9 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 910 0 0 {name=l114 lab=ng_3}
C {devices/lab_pin.sym} 2900 970 0 0 {name=l115 lab=PGND}
C {devices/lab_pin.sym} 2860 940 0 0 {name=l116 lab=ng_2}
C {devices/lab_pin.sym} 2900 940 0 0 {name=l117 lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 0 1260 0 0 {name=MN5p L=0.15 W=64 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l119 lab=NG}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l120 lab=ng_3}
C {devices/lab_pin.sym} 20 1260 0 0 {name=l121 lab=VDD}
T {drives 3.8 pF of NG in about 1 ns} 40 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1260 0 0 {name=MN5n L=0.15 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1230 0 0 {name=l122 lab=NG}
C {devices/lab_pin.sym} 340 1290 0 0 {name=l123 lab=PGND}
C {devices/lab_pin.sym} 300 1260 0 0 {name=l124 lab=ng_3}
C {devices/lab_pin.sym} 340 1260 0 0 {name=l125 lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 640 1260 0 0 {name=MP1p0 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1230 0 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 660 1290 0 0 {name=l127 lab=MP1_s0}
C {devices/lab_pin.sym} 620 1260 0 0 {name=l128 lab=p_on_b}
C {devices/lab_pin.sym} 660 1260 0 0 {name=l129 lab=VDD}
T {low trip point, waits for NG low} 680 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1260 0 0 {name=MP1p1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l130 lab=MP1_s0}
C {devices/lab_pin.sym} 980 1290 0 0 {name=l131 lab=pg_close}
C {devices/lab_pin.sym} 940 1260 0 0 {name=l132 lab=NG}
C {devices/lab_pin.sym} 980 1260 0 0 {name=l133 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1260 0 0 {name=MP1n0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l134 lab=pg_close}
C {devices/lab_pin.sym} 1300 1290 0 0 {name=l135 lab=PGND}
C {devices/lab_pin.sym} 1260 1260 0 0 {name=l136 lab=p_on_b}
C {devices/lab_pin.sym} 1300 1260 0 0 {name=l137 lab=PGND}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1260 0 0 {name=MP1n1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l138 lab=pg_close}
C {devices/lab_pin.sym} 1620 1290 0 0 {name=l139 lab=PGND}
C {devices/lab_pin.sym} 1580 1260 0 0 {name=l140 lab=NG}
C {devices/lab_pin.sym} 1620 1260 0 0 {name=l141 lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1260 0 0 {name=MP2p L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1230 0 0 {name=l142 lab=VOUT}
C {devices/lab_pin.sym} 1940 1290 0 0 {name=l143 lab=pg_1}
C {devices/lab_pin.sym} 1900 1260 0 0 {name=l144 lab=pg_close}
C {devices/lab_pin.sym} 1940 1260 0 0 {name=l145 lab=VOUT}
T {runs from VOUT so PG holds VOUT without VDD} 1960 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1260 0 0 {name=MP2n L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1230 0 0 {name=l146 lab=pg_1}
C {devices/lab_pin.sym} 2260 1290 0 0 {name=l147 lab=PGND}
C {devices/lab_pin.sym} 2220 1260 0 0 {name=l148 lab=pg_close}
C {devices/lab_pin.sym} 2260 1260 0 0 {name=l149 lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1260 0 0 {name=MP3p L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 1230 0 0 {name=l150 lab=VOUT}
C {devices/lab_pin.sym} 2580 1290 0 0 {name=l151 lab=pg_2}
C {devices/lab_pin.sym} 2540 1260 0 0 {name=l152 lab=pg_1}
C {devices/lab_pin.sym} 2580 1260 0 0 {name=l153 lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1260 0 0 {name=MP3n L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 1230 0 0 {name=l154 lab=pg_2}
C {devices/lab_pin.sym} 2900 1290 0 0 {name=l155 lab=PGND}
C {devices/lab_pin.sym} 2860 1260 0 0 {name=l156 lab=pg_1}
C {devices/lab_pin.sym} 2900 1260 0 0 {name=l157 lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 0 1580 0 0 {name=MP4p L=0.15 W=80 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l158 lab=VOUT}
C {devices/lab_pin.sym} 20 1610 0 0 {name=l159 lab=PG}
C {devices/lab_pin.sym} -20 1580 0 0 {name=l160 lab=pg_2}
C {devices/lab_pin.sym} 20 1580 0 0 {name=l161 lab=VOUT}
T {drives 4.7 pF of PG from VOUT} 40 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1580 0 0 {name=MP4n L=0.15 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1550 0 0 {name=l162 lab=PG}
C {devices/lab_pin.sym} 340 1610 0 0 {name=l163 lab=PGND}
C {devices/lab_pin.sym} 300 1580 0 0 {name=l164 lab=pg_2}
C {devices/lab_pin.sym} 340 1580 0 0 {name=l165 lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 640 1580 0 0 {name=MG1p0 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1550 0 0 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 660 1610 0 0 {name=l167 lab=MG1_s0}
C {devices/lab_pin.sym} 620 1580 0 0 {name=l168 lab=damp_b}
C {devices/lab_pin.sym} 660 1580 0 0 {name=l169 lab=VDD}
T {DG only while NG is low} 680 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1580 0 0 {name=MG1p1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1550 0 0 {name=l170 lab=MG1_s0}
C {devices/lab_pin.sym} 980 1610 0 0 {name=l171 lab=dg_in}
C {devices/lab_pin.sym} 940 1580 0 0 {name=l172 lab=NG}
C {devices/lab_pin.sym} 980 1580 0 0 {name=l173 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1580 0 0 {name=MG1n0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1550 0 0 {name=l174 lab=dg_in}
C {devices/lab_pin.sym} 1300 1610 0 0 {name=l175 lab=PGND}
C {devices/lab_pin.sym} 1260 1580 0 0 {name=l176 lab=damp_b}
C {devices/lab_pin.sym} 1300 1580 0 0 {name=l177 lab=PGND}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1580 0 0 {name=MG1n1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1550 0 0 {name=l178 lab=dg_in}
C {devices/lab_pin.sym} 1620 1610 0 0 {name=l179 lab=PGND}
C {devices/lab_pin.sym} 1580 1580 0 0 {name=l180 lab=NG}
C {devices/lab_pin.sym} 1620 1580 0 0 {name=l181 lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1580 0 0 {name=MG2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1550 0 0 {name=l182 lab=VDD}
C {devices/lab_pin.sym} 1940 1610 0 0 {name=l183 lab=dg_1}
C {devices/lab_pin.sym} 1900 1580 0 0 {name=l184 lab=dg_in}
C {devices/lab_pin.sym} 1940 1580 0 0 {name=l185 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1580 0 0 {name=MG2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1550 0 0 {name=l186 lab=dg_1}
C {devices/lab_pin.sym} 2260 1610 0 0 {name=l187 lab=PGND}
C {devices/lab_pin.sym} 2220 1580 0 0 {name=l188 lab=dg_in}
C {devices/lab_pin.sym} 2260 1580 0 0 {name=l189 lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1580 0 0 {name=MG3p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 1550 0 0 {name=l190 lab=VDD}
C {devices/lab_pin.sym} 2580 1610 0 0 {name=l191 lab=DG}
C {devices/lab_pin.sym} 2540 1580 0 0 {name=l192 lab=dg_1}
C {devices/lab_pin.sym} 2580 1580 0 0 {name=l193 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1580 0 0 {name=MG3n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 1550 0 0 {name=l194 lab=DG}
C {devices/lab_pin.sym} 2900 1610 0 0 {name=l195 lab=PGND}
C {devices/lab_pin.sym} 2860 1580 0 0 {name=l196 lab=dg_1}
C {devices/lab_pin.sym} 2900 1580 0 0 {name=l197 lab=PGND}
C {devices/parax_cap.sym} 320 -300 0 0 {name=Cw1 gnd=PGND value=20f m=1}
C {devices/lab_pin.sym} 320 -310 0 0 {name=l198 lab=VDD}
C {devices/parax_cap.sym} 640 -300 0 0 {name=Cw2 gnd=PGND value=20f m=1}
C {devices/lab_pin.sym} 640 -310 0 0 {name=l199 lab=VOUT}
C {devices/parax_cap.sym} 960 -300 0 0 {name=Cw3 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 960 -310 0 0 {name=l200 lab=N_ON}
C {devices/parax_cap.sym} 1280 -300 0 0 {name=Cw4 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 1280 -310 0 0 {name=l201 lab=P_ON}
C {devices/parax_cap.sym} 1600 -300 0 0 {name=Cw5 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 1600 -310 0 0 {name=l202 lab=DAMP}
C {devices/parax_cap.sym} 1920 -300 0 0 {name=Cw6 gnd=PGND value=50f m=1}
C {devices/lab_pin.sym} 1920 -310 0 0 {name=l203 lab=NG}
C {devices/parax_cap.sym} 2240 -300 0 0 {name=Cw7 gnd=PGND value=50f m=1}
C {devices/lab_pin.sym} 2240 -310 0 0 {name=l204 lab=PG}
C {devices/parax_cap.sym} 2560 -300 0 0 {name=Cw8 gnd=PGND value=5f m=1}
C {devices/lab_pin.sym} 2560 -310 0 0 {name=l205 lab=DG}
C {devices/parax_cap.sym} 2880 -300 0 0 {name=Cw9 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 2880 -310 0 0 {name=l206 lab=n_on_b}
C {devices/parax_cap.sym} 0 -400 0 0 {name=Cw10 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 0 -410 0 0 {name=l207 lab=p_on_b}
C {devices/parax_cap.sym} 320 -400 0 0 {name=Cw11 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 320 -410 0 0 {name=l208 lab=damp_b}
C {devices/parax_cap.sym} 640 -400 0 0 {name=Cw12 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 640 -410 0 0 {name=l209 lab=pg_low}
C {devices/parax_cap.sym} 960 -400 0 0 {name=Cw13 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 960 -410 0 0 {name=l210 lab=MS2_s0}
C {devices/parax_cap.sym} 1280 -400 0 0 {name=Cw14 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 1280 -410 0 0 {name=l211 lab=ng_ok}
C {devices/parax_cap.sym} 1600 -400 0 0 {name=Cw15 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 1600 -410 0 0 {name=l212 lab=ng_wait}
C {devices/parax_cap.sym} 1920 -400 0 0 {name=Cw16 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 1920 -410 0 0 {name=l213 lab=dly_top}
C {devices/parax_cap.sym} 2240 -400 0 0 {name=Cw17 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 2240 -410 0 0 {name=l214 lab=ng_go}
C {devices/parax_cap.sym} 2560 -400 0 0 {name=Cw18 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 2560 -410 0 0 {name=l215 lab=ng_go_b}
C {devices/parax_cap.sym} 2880 -400 0 0 {name=Cw19 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 2880 -410 0 0 {name=l216 lab=MN1_s0}
C {devices/parax_cap.sym} 0 -500 0 0 {name=Cw20 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 0 -510 0 0 {name=l217 lab=ng_in}
C {devices/parax_cap.sym} 320 -500 0 0 {name=Cw21 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 320 -510 0 0 {name=l218 lab=ng_1}
C {devices/parax_cap.sym} 640 -500 0 0 {name=Cw22 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 640 -510 0 0 {name=l219 lab=ng_2}
C {devices/parax_cap.sym} 960 -500 0 0 {name=Cw23 gnd=PGND value=10f m=1}
C {devices/lab_pin.sym} 960 -510 0 0 {name=l220 lab=ng_3}
C {devices/parax_cap.sym} 1280 -500 0 0 {name=Cw24 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 1280 -510 0 0 {name=l221 lab=MP1_s0}
C {devices/parax_cap.sym} 1600 -500 0 0 {name=Cw25 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 1600 -510 0 0 {name=l222 lab=pg_close}
C {devices/parax_cap.sym} 1920 -500 0 0 {name=Cw26 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 1920 -510 0 0 {name=l223 lab=pg_1}
C {devices/parax_cap.sym} 2240 -500 0 0 {name=Cw27 gnd=PGND value=10f m=1}
C {devices/lab_pin.sym} 2240 -510 0 0 {name=l224 lab=pg_2}
C {devices/parax_cap.sym} 2560 -500 0 0 {name=Cw28 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 2560 -510 0 0 {name=l225 lab=MG1_s0}
C {devices/parax_cap.sym} 2880 -500 0 0 {name=Cw29 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 2880 -510 0 0 {name=l226 lab=dg_in}
C {devices/parax_cap.sym} 0 -600 0 0 {name=Cw30 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 0 -610 0 0 {name=l227 lab=dg_1}
