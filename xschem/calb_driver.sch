v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=PGND}
C {devices/iopin.sym} -80 170 0 0 {name=p4 lab=N_ON}
C {devices/iopin.sym} -80 770 0 0 {name=p5 lab=P_ON}
C {devices/iopin.sym} -80 1370 0 0 {name=p6 lab=DAMP}
C {devices/iopin.sym} 4100 170 0 0 {name=p7 lab=NG}
C {devices/iopin.sym} 4100 770 0 0 {name=p8 lab=PG}
C {devices/iopin.sym} 4100 1370 0 0 {name=p9 lab=DG}
T {inputs} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MI1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MI1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {light load on the steering gate} -60 30 0 0 0.2 0.2 {}
T {minimum nfet} 40 280 0 0 0.2 0.2 {}
N -20 100 -20 240 {lab=N_ON}
N -80 170 -20 170 {lab=N_ON}
N 20 130 20 210 {lab=n_on_b}
N 20 170 100 170 {lab=n_on_b}
C {devices/lab_pin.sym} 100 170 2 0 {name=l1 lab=n_on_b}
C {devices/lab_pin.sym} 20 70 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 100 2 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 270 0 0 {name=l4 lab=PGND}
C {devices/lab_pin.sym} 20 240 2 0 {name=l5 lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MI2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MI2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {light load on the steering gate} -60 630 0 0 0.2 0.2 {}
T {minimum nfet} 40 880 0 0 0.2 0.2 {}
N -20 700 -20 840 {lab=P_ON}
N -80 770 -20 770 {lab=P_ON}
N 20 730 20 810 {lab=p_on_b}
N 20 770 100 770 {lab=p_on_b}
C {devices/lab_pin.sym} 100 770 2 0 {name=l6 lab=p_on_b}
C {devices/lab_pin.sym} 20 670 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 700 2 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 20 870 0 0 {name=l9 lab=PGND}
C {devices/lab_pin.sym} 20 840 2 0 {name=l10 lab=PGND}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MI3p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MI3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {light load on the steering gate} -60 1230 0 0 0.2 0.2 {}
T {minimum nfet} 40 1480 0 0 0.2 0.2 {}
N -20 1300 -20 1440 {lab=DAMP}
N -80 1370 -20 1370 {lab=DAMP}
N 20 1330 20 1410 {lab=damp_b}
N 20 1370 100 1370 {lab=damp_b}
C {devices/lab_pin.sym} 100 1370 2 0 {name=l11 lab=damp_b}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 20 1300 2 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l14 lab=PGND}
C {devices/lab_pin.sym} 20 1440 2 0 {name=l15 lab=PGND}
T {pfet gate sense on VOUT} 320 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MS1p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=MS1n L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {strong pfet, trips high on PG} 340 30 0 0 0.2 0.2 {}
T {L=0.3 keeps the trip high} 440 280 0 0 0.2 0.2 {}
N 380 100 380 240 {lab=PG}
N 320 170 380 170 {lab=PG}
C {devices/lab_pin.sym} 320 170 0 0 {name=l16 lab=PG}
N 420 130 420 210 {lab=pg_low}
N 420 170 500 170 {lab=pg_low}
C {devices/lab_pin.sym} 500 170 2 0 {name=l17 lab=pg_low}
C {devices/lab_pin.sym} 420 70 0 0 {name=l18 lab=VOUT}
C {devices/lab_pin.sym} 420 100 2 0 {name=l19 lab=VOUT}
C {devices/lab_pin.sym} 420 270 0 0 {name=l20 lab=PGND}
C {devices/lab_pin.sym} 420 240 2 0 {name=l21 lab=PGND}
T {level shifter to VDD} 740 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=ML1 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=ML2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=ML3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 160 0 0 {name=ML4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=0.5, weak against ML3} 700 -90 0 0 0.2 0.2 {}
T {L=0.5, weak against ML4} 980 -90 0 0 0.2 0.2 {}
T {open command while P_ON is low} 700 230 0 0 0.2 0.2 {}
T {W=2 wins with VOUT gate drive} 980 230 0 0 0.2 0.2 {}
N 820 30 820 130 {lab=ls_a}
N 1060 30 1060 130 {lab=ls_b}
N 820 80 920 80 {lab=ls_a}
N 920 80 920 0 {lab=ls_a}
N 920 0 1020 0 {lab=ls_a}
C {devices/lab_pin.sym} 870 80 3 0 {name=l22 lab=ls_a}
N 1060 60 1100 60 {lab=ls_b}
N 1100 60 1100 -60 {lab=ls_b}
N 1100 -60 760 -60 {lab=ls_b}
N 760 -60 760 0 {lab=ls_b}
N 760 0 780 0 {lab=ls_b}
N 740 160 780 160 {lab=p_on_b}
C {devices/lab_pin.sym} 740 160 0 0 {name=l23 lab=p_on_b}
N 980 160 1020 160 {lab=pg_low}
C {devices/lab_pin.sym} 980 160 0 0 {name=l24 lab=pg_low}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 820 0 2 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1060 0 2 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 820 190 0 0 {name=l29 lab=PGND}
C {devices/lab_pin.sym} 820 160 2 0 {name=l30 lab=PGND}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l31 lab=PGND}
C {devices/lab_pin.sym} 1060 160 2 0 {name=l32 lab=PGND}
N 1060 100 1280 100 {lab=ls_b}
C {devices/lab_pin.sym} 1180 100 1 0 {name=l33 lab=ls_b}
C {sky130_fd_pr/pfet_01v8.sym} 1300 30 0 0 {name=MS2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 170 0 0 {name=MS2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {small, ls_b sees little load} 1240 -40 0 0 0.2 0.2 {}
T {minimum nfet} 1340 210 0 0 0.2 0.2 {}
N 1280 30 1280 170 {lab=ls_b}
N 1320 60 1320 140 {lab=pg_shut}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1320 30 2 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l36 lab=PGND}
C {devices/lab_pin.sym} 1320 170 2 0 {name=l37 lab=PGND}
N 1320 100 1540 100 {lab=pg_shut}
C {devices/lab_pin.sym} 1430 100 1 0 {name=l38 lab=pg_shut}
T {pfet open and DG low} 1540 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MS3p0 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MS3p1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=MS3n0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 240 0 0 {name=MS3n1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {series pair, twice the width} 1640 -60 0 0 0.2 0.2 {}
T {minimum nfets} 1640 320 0 0 0.2 0.2 {}
N 1580 0 1540 0 {lab=pg_shut}
N 1540 0 1540 240 {lab=pg_shut}
N 1540 240 1580 240 {lab=pg_shut}
N 1580 100 1560 100 {lab=DG}
N 1560 100 1560 300 {lab=DG}
N 1560 300 1720 300 {lab=DG}
N 1720 300 1720 240 {lab=DG}
C {devices/lab_pin.sym} 1560 300 0 0 {name=l39 lab=DG}
N 1620 30 1620 70 {lab=ng_ok_mid}
C {devices/lab_pin.sym} 1620 50 2 0 {name=l40 lab=ng_ok_mid}
N 1620 130 1620 210 {lab=ng_ok}
N 1620 170 1760 170 {lab=ng_ok}
N 1760 170 1760 210 {lab=ng_ok}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1620 0 2 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1620 100 2 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l44 lab=PGND}
C {devices/lab_pin.sym} 1620 240 2 0 {name=l45 lab=PGND}
C {devices/lab_pin.sym} 1760 270 0 0 {name=l46 lab=PGND}
C {devices/lab_pin.sym} 1760 240 2 0 {name=l47 lab=PGND}
N 1760 170 1880 170 {lab=ng_ok}
C {devices/lab_pin.sym} 1820 170 1 0 {name=l48 lab=ng_ok}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MS4p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 240 0 0 {name=MS4n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {small inverter} 1840 30 0 0 0.2 0.2 {}
T {minimum nfet} 1940 280 0 0 0.2 0.2 {}
N 1880 100 1880 240 {lab=ng_ok}
N 1920 130 1920 210 {lab=ng_wait}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1920 100 2 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l51 lab=PGND}
C {devices/lab_pin.sym} 1920 240 2 0 {name=l52 lab=PGND}
N 1920 170 2080 170 {lab=ng_wait}
C {devices/lab_pin.sym} 2000 170 1 0 {name=l53 lab=ng_wait}
T {dead time} 2060 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 70 0 0 {name=MD1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2120 160 0 0 {name=RD1 W=0.35 L=78 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2100 270 0 0 {name=MD2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 245 0 0 {name=CD1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {charges the delay through RD1} 2040 -40 0 0 0.2 0.2 {}
T {72 kohm, about 7 ns with CD1} 2160 110 0 0 0.2 0.2 {}
T {fast reset of ng_go} 2040 330 0 0 0.2 0.2 {}
T {8 x 8 um, about 140 fF} 2260 290 0 0 0.2 0.2 {}
N 2080 70 2080 270 {lab=ng_wait}
N 2120 100 2120 130 {lab=dly_top}
C {devices/lab_pin.sym} 2120 115 2 0 {name=l54 lab=dly_top}
N 2120 190 2120 240 {lab=ng_go}
N 2120 215 2240 215 {lab=ng_go}
C {devices/lab_pin.sym} 2120 40 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 2120 70 2 0 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 2100 160 0 0 {name=l57 lab=PGND}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l58 lab=PGND}
C {devices/lab_pin.sym} 2120 270 2 0 {name=l59 lab=PGND}
C {devices/lab_pin.sym} 2240 275 0 0 {name=l60 lab=PGND}
N 2240 215 2380 215 {lab=ng_go}
C {devices/lab_pin.sym} 2310 215 1 0 {name=l61 lab=ng_go}
C {sky130_fd_pr/pfet_01v8.sym} 2400 145 0 0 {name=MD3p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 285 0 0 {name=MD3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {small, trips near mid rail} 2340 75 0 0 0.2 0.2 {}
T {minimum nfet} 2440 325 0 0 0.2 0.2 {}
N 2380 145 2380 285 {lab=ng_go}
N 2420 175 2420 255 {lab=ng_go_b}
C {devices/lab_pin.sym} 2420 115 0 0 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 2420 145 2 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 2420 315 0 0 {name=l64 lab=PGND}
C {devices/lab_pin.sym} 2420 285 2 0 {name=l65 lab=PGND}
N 2420 215 2640 215 {lab=ng_go_b}
C {devices/lab_pin.sym} 2530 215 1 0 {name=l66 lab=ng_go_b}
T {nfet gate after dead time} 2640 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MN1p0 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 100 0 0 {name=MN1p1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 240 0 0 {name=MN1n0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2840 240 0 0 {name=MN1n1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {series pair, twice the width} 2740 -60 0 0 0.2 0.2 {}
T {minimum nfets} 2740 320 0 0 0.2 0.2 {}
N 2680 0 2640 0 {lab=ng_go_b}
N 2640 0 2640 240 {lab=ng_go_b}
N 2640 240 2680 240 {lab=ng_go_b}
N 2680 100 2660 100 {lab=n_on_b}
N 2660 100 2660 300 {lab=n_on_b}
N 2660 300 2820 300 {lab=n_on_b}
N 2820 300 2820 240 {lab=n_on_b}
C {devices/lab_pin.sym} 2660 300 0 0 {name=l67 lab=n_on_b}
N 2720 30 2720 70 {lab=ng_in_mid}
C {devices/lab_pin.sym} 2720 50 2 0 {name=l68 lab=ng_in_mid}
N 2720 130 2720 210 {lab=ng_in}
N 2720 170 2860 170 {lab=ng_in}
N 2860 170 2860 210 {lab=ng_in}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 2720 0 2 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 2720 100 2 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l72 lab=PGND}
C {devices/lab_pin.sym} 2720 240 2 0 {name=l73 lab=PGND}
C {devices/lab_pin.sym} 2860 270 0 0 {name=l74 lab=PGND}
C {devices/lab_pin.sym} 2860 240 2 0 {name=l75 lab=PGND}
N 2860 170 2980 170 {lab=ng_in}
C {devices/lab_pin.sym} 2920 170 1 0 {name=l76 lab=ng_in}
T {nfet gate taper} 2960 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 100 0 0 {name=MN2p L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 240 0 0 {name=MN2n L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {taper about 3.5 a stage} 2940 30 0 0 0.2 0.2 {}
T {half the pfet} 3040 280 0 0 0.2 0.2 {}
N 2980 100 2980 240 {lab=ng_in}
N 3020 130 3020 210 {lab=ng_1}
C {devices/lab_pin.sym} 3020 70 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 3020 100 2 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l79 lab=PGND}
C {devices/lab_pin.sym} 3020 240 2 0 {name=l80 lab=PGND}
N 3020 170 3280 170 {lab=ng_1}
C {devices/lab_pin.sym} 3150 170 1 0 {name=l81 lab=ng_1}
C {sky130_fd_pr/pfet_01v8.sym} 3300 100 0 0 {name=MN3p L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 240 0 0 {name=MN3n L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {taper about 3.5 a stage} 3240 30 0 0 0.2 0.2 {}
T {half the pfet} 3340 280 0 0 0.2 0.2 {}
N 3280 100 3280 240 {lab=ng_1}
N 3320 130 3320 210 {lab=ng_2}
C {devices/lab_pin.sym} 3320 70 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 3320 100 2 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 3320 270 0 0 {name=l84 lab=PGND}
C {devices/lab_pin.sym} 3320 240 2 0 {name=l85 lab=PGND}
N 3320 170 3580 170 {lab=ng_2}
C {devices/lab_pin.sym} 3450 170 1 0 {name=l86 lab=ng_2}
C {sky130_fd_pr/pfet_01v8.sym} 3600 100 0 0 {name=MN4p L=0.15 W=18 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 240 0 0 {name=MN4n L=0.15 W=9 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {taper about 3.5 a stage} 3540 30 0 0 0.2 0.2 {}
T {half the pfet} 3640 280 0 0 0.2 0.2 {}
N 3580 100 3580 240 {lab=ng_2}
N 3620 130 3620 210 {lab=ng_3}
C {devices/lab_pin.sym} 3620 70 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 3620 100 2 0 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 3620 270 0 0 {name=l89 lab=PGND}
C {devices/lab_pin.sym} 3620 240 2 0 {name=l90 lab=PGND}
N 3620 170 3880 170 {lab=ng_3}
C {devices/lab_pin.sym} 3750 170 1 0 {name=l91 lab=ng_3}
C {sky130_fd_pr/pfet_01v8.sym} 3900 100 0 0 {name=MN5p L=0.15 W=64 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3900 240 0 0 {name=MN5n L=0.15 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
T {7.2 pC of NG in about 1 ns} 3840 30 0 0 0.2 0.2 {}
T {NG falls in under 1 ns} 3940 280 0 0 0.2 0.2 {}
N 3880 100 3880 240 {lab=ng_3}
N 3920 130 3920 210 {lab=NG}
C {devices/lab_pin.sym} 3920 70 0 0 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 3920 100 2 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 3920 270 0 0 {name=l94 lab=PGND}
C {devices/lab_pin.sym} 3920 240 2 0 {name=l95 lab=PGND}
N 3920 170 4100 170 {lab=NG}
T {pfet gate after NG low} 2640 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 600 0 0 {name=MP1p0 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 700 0 0 {name=MP1p1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 840 0 0 {name=MP1n0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2840 840 0 0 {name=MP1n1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {series pair, twice the width} 2740 540 0 0 0.2 0.2 {}
T {W=0.84, low trip on NG} 2740 920 0 0 0.2 0.2 {}
N 2680 600 2640 600 {lab=p_on_b}
N 2640 600 2640 840 {lab=p_on_b}
N 2640 840 2680 840 {lab=p_on_b}
N 2580 720 2640 720 {lab=p_on_b}
C {devices/lab_pin.sym} 2580 720 0 0 {name=l96 lab=p_on_b}
N 2680 700 2660 700 {lab=NG}
N 2660 700 2660 900 {lab=NG}
N 2660 900 2820 900 {lab=NG}
N 2820 900 2820 840 {lab=NG}
C {devices/lab_pin.sym} 2660 900 0 0 {name=l97 lab=NG}
N 2720 630 2720 670 {lab=pg_close_mid}
C {devices/lab_pin.sym} 2720 650 2 0 {name=l98 lab=pg_close_mid}
N 2720 730 2720 810 {lab=pg_close}
N 2720 770 2860 770 {lab=pg_close}
N 2860 770 2860 810 {lab=pg_close}
C {devices/lab_pin.sym} 2720 570 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 2720 600 2 0 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 2720 700 2 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 2720 870 0 0 {name=l102 lab=PGND}
C {devices/lab_pin.sym} 2720 840 2 0 {name=l103 lab=PGND}
C {devices/lab_pin.sym} 2860 870 0 0 {name=l104 lab=PGND}
C {devices/lab_pin.sym} 2860 840 2 0 {name=l105 lab=PGND}
N 2860 770 2980 770 {lab=pg_close}
C {devices/lab_pin.sym} 2920 770 1 0 {name=l106 lab=pg_close}
T {pfet gate taper on VOUT} 2960 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 700 0 0 {name=MP2p L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 840 0 0 {name=MP2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {first VOUT stage, trips near 0.6 V} 2940 630 0 0 0.2 0.2 {}
T {narrow, its gate swings to VDD} 3040 880 0 0 0.2 0.2 {}
N 2980 700 2980 840 {lab=pg_close}
N 3020 730 3020 810 {lab=pg_1}
C {devices/lab_pin.sym} 3020 670 0 0 {name=l107 lab=VOUT}
C {devices/lab_pin.sym} 3020 700 2 0 {name=l108 lab=VOUT}
C {devices/lab_pin.sym} 3020 870 0 0 {name=l109 lab=PGND}
C {devices/lab_pin.sym} 3020 840 2 0 {name=l110 lab=PGND}
N 3020 770 3280 770 {lab=pg_1}
C {devices/lab_pin.sym} 3150 770 1 0 {name=l111 lab=pg_1}
C {sky130_fd_pr/pfet_01v8.sym} 3300 700 0 0 {name=MP3p L=0.15 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 840 0 0 {name=MP3n L=0.15 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {taper about 6} 3240 630 0 0 0.2 0.2 {}
T {half the pfet} 3340 880 0 0 0.2 0.2 {}
N 3280 700 3280 840 {lab=pg_1}
N 3320 730 3320 810 {lab=pg_2}
C {devices/lab_pin.sym} 3320 670 0 0 {name=l112 lab=VOUT}
C {devices/lab_pin.sym} 3320 700 2 0 {name=l113 lab=VOUT}
C {devices/lab_pin.sym} 3320 870 0 0 {name=l114 lab=PGND}
C {devices/lab_pin.sym} 3320 840 2 0 {name=l115 lab=PGND}
N 3320 770 3580 770 {lab=pg_2}
C {devices/lab_pin.sym} 3450 770 1 0 {name=l116 lab=pg_2}
C {sky130_fd_pr/pfet_01v8.sym} 3600 700 0 0 {name=MP4p L=0.15 W=160 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 840 0 0 {name=MP4n L=0.15 W=80 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
T {15 pC of PG in about 2 ns} 3540 630 0 0 0.2 0.2 {}
T {PG falls in about 1 ns} 3640 880 0 0 0.2 0.2 {}
N 3580 700 3580 840 {lab=pg_2}
N 3620 730 3620 810 {lab=PG}
C {devices/lab_pin.sym} 3620 670 0 0 {name=l117 lab=VOUT}
C {devices/lab_pin.sym} 3620 700 2 0 {name=l118 lab=VOUT}
C {devices/lab_pin.sym} 3620 870 0 0 {name=l119 lab=PGND}
C {devices/lab_pin.sym} 3620 840 2 0 {name=l120 lab=PGND}
N 3620 770 4100 770 {lab=PG}
T {anti-ring gate} 2640 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1200 0 0 {name=MG1p0 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1300 0 0 {name=MG1p1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1440 0 0 {name=MG1n0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2840 1440 0 0 {name=MG1n1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {series pair, twice the width} 2740 1140 0 0 0.2 0.2 {}
T {minimum nfets} 2740 1520 0 0 0.2 0.2 {}
N 2680 1200 2640 1200 {lab=damp_b}
N 2640 1200 2640 1440 {lab=damp_b}
N 2640 1440 2680 1440 {lab=damp_b}
N 2580 1320 2640 1320 {lab=damp_b}
C {devices/lab_pin.sym} 2580 1320 0 0 {name=l121 lab=damp_b}
N 2680 1300 2660 1300 {lab=NG}
N 2660 1300 2660 1500 {lab=NG}
N 2660 1500 2820 1500 {lab=NG}
N 2820 1500 2820 1440 {lab=NG}
C {devices/lab_pin.sym} 2660 1500 0 0 {name=l122 lab=NG}
N 2720 1230 2720 1270 {lab=dg_in_mid}
C {devices/lab_pin.sym} 2720 1250 2 0 {name=l123 lab=dg_in_mid}
N 2720 1330 2720 1410 {lab=dg_in}
N 2720 1370 2860 1370 {lab=dg_in}
N 2860 1370 2860 1410 {lab=dg_in}
C {devices/lab_pin.sym} 2720 1170 0 0 {name=l124 lab=VDD}
C {devices/lab_pin.sym} 2720 1200 2 0 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 2720 1300 2 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 2720 1470 0 0 {name=l127 lab=PGND}
C {devices/lab_pin.sym} 2720 1440 2 0 {name=l128 lab=PGND}
C {devices/lab_pin.sym} 2860 1470 0 0 {name=l129 lab=PGND}
C {devices/lab_pin.sym} 2860 1440 2 0 {name=l130 lab=PGND}
N 2860 1370 2980 1370 {lab=dg_in}
C {devices/lab_pin.sym} 2920 1370 1 0 {name=l131 lab=dg_in}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1300 0 0 {name=MG2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1440 0 0 {name=MG2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {small, DG is a 1.2 um gate} 2940 1230 0 0 0.2 0.2 {}
T {minimum nfet} 3040 1480 0 0 0.2 0.2 {}
N 2980 1300 2980 1440 {lab=dg_in}
N 3020 1330 3020 1410 {lab=dg_1}
C {devices/lab_pin.sym} 3020 1270 0 0 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 3020 1300 2 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 3020 1470 0 0 {name=l134 lab=PGND}
C {devices/lab_pin.sym} 3020 1440 2 0 {name=l135 lab=PGND}
N 3020 1370 3280 1370 {lab=dg_1}
C {devices/lab_pin.sym} 3150 1370 1 0 {name=l136 lab=dg_1}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1300 0 0 {name=MG3p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1440 0 0 {name=MG3n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {DG and its wire} 3240 1230 0 0 0.2 0.2 {}
T {half the pfet} 3340 1480 0 0 0.2 0.2 {}
N 3280 1300 3280 1440 {lab=dg_1}
N 3320 1330 3320 1410 {lab=DG}
C {devices/lab_pin.sym} 3320 1270 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 3320 1300 2 0 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 3320 1470 0 0 {name=l139 lab=PGND}
C {devices/lab_pin.sym} 3320 1440 2 0 {name=l140 lab=PGND}
N 3320 1370 4100 1370 {lab=DG}
T {wire loads} -60 1700 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} -40 1800 0 0 {name=Cw1 gnd=PGND value=20f m=1}
C {devices/lab_pin.sym} -40 1790 0 0 {name=l141 lab=VDD}
C {devices/parax_cap.sym} 80 1800 0 0 {name=Cw2 gnd=PGND value=20f m=1}
C {devices/lab_pin.sym} 80 1790 0 0 {name=l142 lab=VOUT}
C {devices/parax_cap.sym} 200 1800 0 0 {name=Cw3 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 200 1790 0 0 {name=l143 lab=N_ON}
C {devices/parax_cap.sym} 320 1800 0 0 {name=Cw4 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 320 1790 0 0 {name=l144 lab=P_ON}
C {devices/parax_cap.sym} 440 1800 0 0 {name=Cw5 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 440 1790 0 0 {name=l145 lab=DAMP}
C {devices/parax_cap.sym} 560 1800 0 0 {name=Cw6 gnd=PGND value=50f m=1}
C {devices/lab_pin.sym} 560 1790 0 0 {name=l146 lab=NG}
C {devices/parax_cap.sym} 680 1800 0 0 {name=Cw7 gnd=PGND value=50f m=1}
C {devices/lab_pin.sym} 680 1790 0 0 {name=l147 lab=PG}
C {devices/parax_cap.sym} 800 1800 0 0 {name=Cw8 gnd=PGND value=5f m=1}
C {devices/lab_pin.sym} 800 1790 0 0 {name=l148 lab=DG}
C {devices/parax_cap.sym} 920 1800 0 0 {name=Cw9 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 920 1790 0 0 {name=l149 lab=n_on_b}
C {devices/parax_cap.sym} 1040 1800 0 0 {name=Cw10 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 1040 1790 0 0 {name=l150 lab=p_on_b}
C {devices/parax_cap.sym} 1160 1800 0 0 {name=Cw11 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 1160 1790 0 0 {name=l151 lab=damp_b}
C {devices/parax_cap.sym} 1280 1800 0 0 {name=Cw12 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 1280 1790 0 0 {name=l152 lab=pg_low}
C {devices/parax_cap.sym} 1400 1800 0 0 {name=Cw13 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 1400 1790 0 0 {name=l153 lab=ls_a}
C {devices/parax_cap.sym} 1520 1800 0 0 {name=Cw14 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 1520 1790 0 0 {name=l154 lab=ls_b}
C {devices/parax_cap.sym} 1640 1800 0 0 {name=Cw15 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 1640 1790 0 0 {name=l155 lab=pg_shut}
C {devices/parax_cap.sym} 1760 1800 0 0 {name=Cw16 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 1760 1790 0 0 {name=l156 lab=ng_ok_mid}
C {devices/parax_cap.sym} 1880 1800 0 0 {name=Cw17 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 1880 1790 0 0 {name=l157 lab=ng_ok}
C {devices/parax_cap.sym} 2000 1800 0 0 {name=Cw18 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 2000 1790 0 0 {name=l158 lab=ng_wait}
C {devices/parax_cap.sym} 2120 1800 0 0 {name=Cw19 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 2120 1790 0 0 {name=l159 lab=dly_top}
C {devices/parax_cap.sym} 2240 1800 0 0 {name=Cw20 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 2240 1790 0 0 {name=l160 lab=ng_go}
C {devices/parax_cap.sym} 2360 1800 0 0 {name=Cw21 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 2360 1790 0 0 {name=l161 lab=ng_go_b}
C {devices/parax_cap.sym} 2480 1800 0 0 {name=Cw22 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 2480 1790 0 0 {name=l162 lab=ng_in_mid}
C {devices/parax_cap.sym} 2600 1800 0 0 {name=Cw23 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 2600 1790 0 0 {name=l163 lab=ng_in}
C {devices/parax_cap.sym} 2720 1800 0 0 {name=Cw24 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 2720 1790 0 0 {name=l164 lab=ng_1}
C {devices/parax_cap.sym} 2840 1800 0 0 {name=Cw25 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 2840 1790 0 0 {name=l165 lab=ng_2}
C {devices/parax_cap.sym} 2960 1800 0 0 {name=Cw26 gnd=PGND value=10f m=1}
C {devices/lab_pin.sym} 2960 1790 0 0 {name=l166 lab=ng_3}
C {devices/parax_cap.sym} 3080 1800 0 0 {name=Cw27 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 3080 1790 0 0 {name=l167 lab=pg_close_mid}
C {devices/parax_cap.sym} 3200 1800 0 0 {name=Cw28 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 3200 1790 0 0 {name=l168 lab=pg_close}
C {devices/parax_cap.sym} 3320 1800 0 0 {name=Cw29 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 3320 1790 0 0 {name=l169 lab=pg_1}
C {devices/parax_cap.sym} 3440 1800 0 0 {name=Cw30 gnd=PGND value=20f m=1}
C {devices/lab_pin.sym} 3440 1790 0 0 {name=l170 lab=pg_2}
C {devices/parax_cap.sym} 3560 1800 0 0 {name=Cw31 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 3560 1790 0 0 {name=l171 lab=dg_in_mid}
C {devices/parax_cap.sym} 3680 1800 0 0 {name=Cw32 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 3680 1790 0 0 {name=l172 lab=dg_in}
C {devices/parax_cap.sym} 3800 1800 0 0 {name=Cw33 gnd=PGND value=2f m=1}
C {devices/lab_pin.sym} 3800 1790 0 0 {name=l173 lab=dg_1}
