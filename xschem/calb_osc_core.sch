v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias input} -20 -200 0 0 0.4 0.4 {}
T {on half} 780 -200 0 0 0.4 0.4 {}
T {off half} 3280 -200 0 0 0.4 0.4 {}
T {pfet timer half} 5780 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=IB}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=RUN_ON}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=RUN_OFF}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=RUN_PFET}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=DONE_ON}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=DONE_OFF}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=DONE_PFET}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CB1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=CB2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
N 0 70 100 70 {lab=VDD}
N 0 130 100 130 {lab=IB}
C {devices/lab_pin.sym} 0 70 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 130 0 0 {name=l2 lab=IB}
T {bypass holds IB against switching kicks} -60 160 0 0 0.2 0.2 {}
T {second bypass unit} 110 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MSD L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 320 0 2 0 {name=l5 lab=VDD}
T {always on, copies the switch drop} 340 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MPD L=2 W=1.15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 100 2 0 {name=l6 lab=VDD}
T {W=1.15 gives each unit about 3 IB} 340 115 0 0 0.2 0.2 {}
N 320 30 320 70 {lab=SD}
C {devices/lab_pin.sym} 320 50 2 0 {name=l7 lab=SD}
N 280 100 280 160 {lab=IB}
N 280 160 320 160 {lab=IB}
N 320 130 320 160 {lab=IB}
C {devices/lab_pin.sym} 280 160 0 0 {name=l8 lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MPRON L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 820 100 2 0 {name=l101 lab=VDD}
T {minimum run inverter} 830 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNRON L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 820 200 2 0 {name=l103 lab=VSS}
T {minimum run inverter} 830 215 0 0 0.2 0.2 {}
N 780 100 780 200 {lab=RUN_ON}
C {devices/lab_pin.sym} 780 100 0 0 {name=l104 lab=RUN_ON}
N 820 130 820 170 {lab=RUNB_ON}
N 820 150 880 150 {lab=RUNB_ON}
C {devices/lab_pin.sym} 880 150 2 0 {name=l105 lab=RUNB_ON}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MSWON L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l107 lab=RUNB_ON}
C {devices/lab_pin.sym} 1020 0 2 0 {name=l108 lab=VDD}
T {W=1 per mirror unit, like MSD} 1040 -45 0 0 0.2 0.2 {}
N 1020 30 1020 70 {lab=SON}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l109 lab=SON}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=MPON1 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 100 0 0 {name=l110 lab=IB}
C {devices/lab_pin.sym} 1020 100 2 0 {name=l111 lab=VDD}
T {unit W=4 L=2, fast turn-on} 1030 150 1 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 100 0 0 {name=MPON2 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l112 lab=IB}
C {devices/lab_pin.sym} 1140 100 2 0 {name=l113 lab=VDD}
T {unit W=4 L=2, fast turn-on} 1150 150 1 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 100 0 0 {name=MPON3 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l114 lab=IB}
C {devices/lab_pin.sym} 1260 100 2 0 {name=l115 lab=VDD}
T {unit W=4 L=2, fast turn-on} 1270 150 1 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 100 0 0 {name=MXON1 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l116 lab=IB}
C {devices/lab_pin.sym} 1380 100 2 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1380 130 2 0 {name=l118 lab=SON}
T {dummy, halves switch 8 units} 1390 150 1 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 100 0 0 {name=MXON2 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l119 lab=IB}
C {devices/lab_pin.sym} 1500 100 2 0 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 1500 130 2 0 {name=l121 lab=SON}
T {dummy, halves switch 8 units} 1510 150 1 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 100 0 0 {name=MXON3 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l122 lab=IB}
C {devices/lab_pin.sym} 1620 100 2 0 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 1620 130 2 0 {name=l124 lab=SON}
T {dummy, halves switch 8 units} 1630 150 1 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 100 0 0 {name=MXON4 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 100 0 0 {name=l125 lab=IB}
C {devices/lab_pin.sym} 1740 100 2 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 1740 130 2 0 {name=l127 lab=SON}
T {dummy, halves switch 8 units} 1750 150 1 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 100 0 0 {name=MXON5 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l128 lab=IB}
C {devices/lab_pin.sym} 1860 100 2 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1860 130 2 0 {name=l130 lab=SON}
T {dummy, halves switch 8 units} 1870 150 1 0 0.2 0.2 {}
N 1020 70 1140 70 {lab=SON}
N 1140 70 1260 70 {lab=SON}
N 1260 70 1380 70 {lab=SON}
N 1380 70 1500 70 {lab=SON}
N 1500 70 1620 70 {lab=SON}
N 1620 70 1740 70 {lab=SON}
N 1740 70 1860 70 {lab=SON}
N 1020 130 1140 130 {lab=TON}
N 1140 130 1260 130 {lab=TON}
N 1020 130 1020 370 {lab=TON}
N 1260 130 1260 220 {lab=TON}
N 1260 220 1420 220 {lab=TON}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l131 lab=TON}
C {sky130_fd_pr/nfet_01v8.sym} 1400 250 0 0 {name=MRSON L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l132 lab=RUNB_ON}
C {devices/lab_pin.sym} 1420 280 0 0 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 1420 250 2 0 {name=l134 lab=VSS}
T {reset, clears 14 pF within the off phase} 1440 265 0 0 0.2 0.2 {}
T {24 units of 590 fF} 980 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 400 0 0 {name=CON1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 400 0 0 {name=CON2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 400 0 0 {name=CON3 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 400 0 0 {name=CON4 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 400 0 0 {name=CON5 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 400 0 0 {name=CON6 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=CON7 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 400 0 0 {name=CON8 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 400 0 0 {name=CON9 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 400 0 0 {name=CON10 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 400 0 0 {name=CON11 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 400 0 0 {name=CON12 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 560 0 0 {name=CON13 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 560 0 0 {name=CON14 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 560 0 0 {name=CON15 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 560 0 0 {name=CON16 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 560 0 0 {name=CON17 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 560 0 0 {name=CON18 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 560 0 0 {name=CON19 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 560 0 0 {name=CON20 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 560 0 0 {name=CON21 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 560 0 0 {name=CON22 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 560 0 0 {name=CON23 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 560 0 0 {name=CON24 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
T {matched unit} 1032 375 1 0 0.15 0.15 {}
T {matched unit} 1112 375 1 0 0.15 0.15 {}
T {matched unit} 1192 375 1 0 0.15 0.15 {}
T {matched unit} 1272 375 1 0 0.15 0.15 {}
T {matched unit} 1352 375 1 0 0.15 0.15 {}
T {matched unit} 1432 375 1 0 0.15 0.15 {}
T {matched unit} 1512 375 1 0 0.15 0.15 {}
T {matched unit} 1592 375 1 0 0.15 0.15 {}
T {matched unit} 1672 375 1 0 0.15 0.15 {}
T {matched unit} 1752 375 1 0 0.15 0.15 {}
T {matched unit} 1832 375 1 0 0.15 0.15 {}
T {matched unit} 1912 375 1 0 0.15 0.15 {}
T {matched unit} 1032 535 1 0 0.15 0.15 {}
T {matched unit} 1112 535 1 0 0.15 0.15 {}
T {matched unit} 1192 535 1 0 0.15 0.15 {}
T {matched unit} 1272 535 1 0 0.15 0.15 {}
T {matched unit} 1352 535 1 0 0.15 0.15 {}
T {matched unit} 1432 535 1 0 0.15 0.15 {}
T {matched unit} 1512 535 1 0 0.15 0.15 {}
T {matched unit} 1592 535 1 0 0.15 0.15 {}
T {matched unit} 1672 535 1 0 0.15 0.15 {}
T {matched unit} 1752 535 1 0 0.15 0.15 {}
T {matched unit} 1832 535 1 0 0.15 0.15 {}
T {matched unit} 1912 535 1 0 0.15 0.15 {}
N 1020 370 1100 370 {lab=TON}
N 1100 370 1180 370 {lab=TON}
N 1180 370 1260 370 {lab=TON}
N 1260 370 1340 370 {lab=TON}
N 1340 370 1420 370 {lab=TON}
N 1420 370 1500 370 {lab=TON}
N 1500 370 1580 370 {lab=TON}
N 1580 370 1660 370 {lab=TON}
N 1660 370 1740 370 {lab=TON}
N 1740 370 1820 370 {lab=TON}
N 1820 370 1900 370 {lab=TON}
N 1020 430 1100 430 {lab=VSS}
N 1100 430 1180 430 {lab=VSS}
N 1180 430 1260 430 {lab=VSS}
N 1260 430 1340 430 {lab=VSS}
N 1340 430 1420 430 {lab=VSS}
N 1420 430 1500 430 {lab=VSS}
N 1500 430 1580 430 {lab=VSS}
N 1580 430 1660 430 {lab=VSS}
N 1660 430 1740 430 {lab=VSS}
N 1740 430 1820 430 {lab=VSS}
N 1820 430 1900 430 {lab=VSS}
C {devices/lab_pin.sym} 1900 430 2 0 {name=l135 lab=VSS}
N 1020 530 1100 530 {lab=TON}
N 1100 530 1180 530 {lab=TON}
N 1180 530 1260 530 {lab=TON}
N 1260 530 1340 530 {lab=TON}
N 1340 530 1420 530 {lab=TON}
N 1420 530 1500 530 {lab=TON}
N 1500 530 1580 530 {lab=TON}
N 1580 530 1660 530 {lab=TON}
N 1660 530 1740 530 {lab=TON}
N 1740 530 1820 530 {lab=TON}
N 1820 530 1900 530 {lab=TON}
N 1020 590 1100 590 {lab=VSS}
N 1100 590 1180 590 {lab=VSS}
N 1180 590 1260 590 {lab=VSS}
N 1260 590 1340 590 {lab=VSS}
N 1340 590 1420 590 {lab=VSS}
N 1420 590 1500 590 {lab=VSS}
N 1500 590 1580 590 {lab=VSS}
N 1580 590 1660 590 {lab=VSS}
N 1660 590 1740 590 {lab=VSS}
N 1740 590 1820 590 {lab=VSS}
N 1820 590 1900 590 {lab=VSS}
C {devices/lab_pin.sym} 1900 590 2 0 {name=l136 lab=VSS}
N 1020 370 980 370 {lab=TON}
N 980 370 980 530 {lab=TON}
N 980 530 1020 530 {lab=TON}
T {threshold detector} 2080 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 300 0 0 {name=MLON L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l138 lab=IB}
C {devices/lab_pin.sym} 2120 300 2 0 {name=l139 lab=VDD}
T {load near 1 uA, no current while reset} 2130 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 400 0 0 {name=MDON L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l141 lab=TON}
C {devices/lab_pin.sym} 2120 400 2 0 {name=l142 lab=VSS}
T {wide lvt keeps the fast-ramp overdrive small} 2060 460 0 0 0.2 0.2 {}
N 2120 330 2120 370 {lab=DON}
N 2120 350 2280 350 {lab=DON}
C {devices/lab_pin.sym} 2200 350 0 0 {name=l143 lab=DON}
C {sky130_fd_pr/pfet_01v8.sym} 2300 300 0 0 {name=MPAON L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 270 0 0 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 2320 300 2 0 {name=l145 lab=VDD}
T {skewed high to trip early} 2330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=MNAON L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 430 0 0 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 2320 400 2 0 {name=l147 lab=VSS}
T {minimum, weak against MPAON} 2330 415 0 0 0.2 0.2 {}
N 2280 300 2280 400 {lab=DON}
N 2320 330 2320 370 {lab=DONA}
N 2320 350 2480 350 {lab=DONA}
C {devices/lab_pin.sym} 2400 350 0 0 {name=l148 lab=DONA}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=MFBON L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 370 2 0 {name=l149 lab=DON}
C {devices/lab_pin.sym} 2520 400 2 0 {name=l150 lab=VSS}
T {snaps the edge, holds DONE until RUN falls} 2530 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 500 0 0 {name=MFEON L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l151 lab=RUN_ON}
C {devices/lab_pin.sym} 2520 530 0 0 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 2520 500 2 0 {name=l153 lab=VSS}
T {W=1 like MFBON} 2530 515 0 0 0.2 0.2 {}
N 2480 350 2480 400 {lab=DONA}
N 2520 430 2520 470 {lab=DONF}
C {devices/lab_pin.sym} 2520 450 2 0 {name=l154 lab=DONF}
C {sky130_fd_pr/pfet_01v8.sym} 2700 300 0 0 {name=MPBON L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 2720 300 2 0 {name=l156 lab=VDD}
T {trips late, after the snap} 2730 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=MNBON L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 430 0 0 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 2720 400 2 0 {name=l158 lab=VSS}
T {L=0.5 weakens the late trip} 2730 415 0 0 0.2 0.2 {}
N 2480 350 2680 350 {lab=DONA}
N 2680 300 2680 400 {lab=DONA}
N 2720 330 2720 370 {lab=DONB}
N 2720 350 2880 350 {lab=DONB}
C {devices/lab_pin.sym} 2800 350 0 0 {name=l159 lab=DONB}
C {sky130_fd_pr/pfet_01v8.sym} 2900 300 0 0 {name=MPCON L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 270 0 0 {name=l160 lab=VDD}
C {devices/lab_pin.sym} 2920 300 2 0 {name=l161 lab=VDD}
T {minimum output inverter} 2930 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 400 0 0 {name=MNCON L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 430 0 0 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 2920 400 2 0 {name=l163 lab=VSS}
T {minimum output inverter} 2930 415 0 0 0.2 0.2 {}
N 2880 300 2880 400 {lab=DONB}
N 2920 330 2920 370 {lab=DONE_ON}
N 2920 350 2980 350 {lab=DONE_ON}
C {devices/lab_pin.sym} 2980 350 2 0 {name=l164 lab=DONE_ON}
C {sky130_fd_pr/pfet_01v8.sym} 3300 100 0 0 {name=MPROFF L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 70 0 0 {name=l400 lab=VDD}
C {devices/lab_pin.sym} 3320 100 2 0 {name=l401 lab=VDD}
T {minimum run inverter} 3330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 200 0 0 {name=MNROFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 230 0 0 {name=l402 lab=VSS}
C {devices/lab_pin.sym} 3320 200 2 0 {name=l403 lab=VSS}
T {minimum run inverter} 3330 215 0 0 0.2 0.2 {}
N 3280 100 3280 200 {lab=RUN_OFF}
C {devices/lab_pin.sym} 3280 100 0 0 {name=l404 lab=RUN_OFF}
N 3320 130 3320 170 {lab=RUNB_OFF}
N 3320 150 3380 150 {lab=RUNB_OFF}
C {devices/lab_pin.sym} 3380 150 2 0 {name=l405 lab=RUNB_OFF}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MSWOFF L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l406 lab=VDD}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l407 lab=RUNB_OFF}
C {devices/lab_pin.sym} 3520 0 2 0 {name=l408 lab=VDD}
T {W=1 per mirror unit, 8 units} 3540 -45 0 0 0.2 0.2 {}
N 3520 30 3520 70 {lab=SOFF}
C {devices/lab_pin.sym} 3520 50 0 0 {name=l409 lab=SOFF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 100 0 0 {name=MPOFF1 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3480 100 0 0 {name=l410 lab=IB}
C {devices/lab_pin.sym} 3520 100 2 0 {name=l411 lab=VDD}
T {unit W=4 L=2, fast turn-on} 3530 150 1 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3620 100 0 0 {name=MPOFF2 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3600 100 0 0 {name=l412 lab=IB}
C {devices/lab_pin.sym} 3640 100 2 0 {name=l413 lab=VDD}
T {unit W=4 L=2, fast turn-on} 3650 150 1 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3740 100 0 0 {name=MPOFF3 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3720 100 0 0 {name=l414 lab=IB}
C {devices/lab_pin.sym} 3760 100 2 0 {name=l415 lab=VDD}
T {unit W=4 L=2, fast turn-on} 3770 150 1 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3860 100 0 0 {name=MPOFF4 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3840 100 0 0 {name=l416 lab=IB}
C {devices/lab_pin.sym} 3880 100 2 0 {name=l417 lab=VDD}
T {unit W=4 L=2, fast turn-on} 3890 150 1 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3980 100 0 0 {name=MPOFF5 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3960 100 0 0 {name=l418 lab=IB}
C {devices/lab_pin.sym} 4000 100 2 0 {name=l419 lab=VDD}
T {unit W=4 L=2, fast turn-on} 4010 150 1 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 100 0 0 {name=MPOFF6 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4080 100 0 0 {name=l420 lab=IB}
C {devices/lab_pin.sym} 4120 100 2 0 {name=l421 lab=VDD}
T {unit W=4 L=2, fast turn-on} 4130 150 1 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4220 100 0 0 {name=MPOFF7 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4200 100 0 0 {name=l422 lab=IB}
C {devices/lab_pin.sym} 4240 100 2 0 {name=l423 lab=VDD}
T {unit W=4 L=2, fast turn-on} 4250 150 1 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4340 100 0 0 {name=MPOFF8 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4320 100 0 0 {name=l424 lab=IB}
C {devices/lab_pin.sym} 4360 100 2 0 {name=l425 lab=VDD}
T {unit W=4 L=2, fast turn-on} 4370 150 1 0 0.2 0.2 {}
N 3520 70 3640 70 {lab=SOFF}
N 3640 70 3760 70 {lab=SOFF}
N 3760 70 3880 70 {lab=SOFF}
N 3880 70 4000 70 {lab=SOFF}
N 4000 70 4120 70 {lab=SOFF}
N 4120 70 4240 70 {lab=SOFF}
N 4240 70 4360 70 {lab=SOFF}
N 3520 130 3640 130 {lab=TOFF}
N 3640 130 3760 130 {lab=TOFF}
N 3760 130 3880 130 {lab=TOFF}
N 3880 130 4000 130 {lab=TOFF}
N 4000 130 4120 130 {lab=TOFF}
N 4120 130 4240 130 {lab=TOFF}
N 4240 130 4360 130 {lab=TOFF}
N 3520 130 3520 370 {lab=TOFF}
N 3520 220 3720 220 {lab=TOFF}
C {devices/lab_pin.sym} 3620 220 0 0 {name=l426 lab=TOFF}
C {sky130_fd_pr/nfet_01v8.sym} 3700 250 0 0 {name=MRSOFF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3680 250 0 0 {name=l427 lab=RUNB_OFF}
C {devices/lab_pin.sym} 3720 280 0 0 {name=l428 lab=VSS}
C {devices/lab_pin.sym} 3720 250 2 0 {name=l429 lab=VSS}
T {reset, same as the on half} 3740 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3520 400 0 0 {name=COFF1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3520 430 0 0 {name=l430 lab=VSS}
T {1 unit of 590 fF} 3540 395 0 0 0.2 0.2 {}
T {threshold detector} 4580 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 300 0 0 {name=MLOFF L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 270 0 0 {name=l431 lab=VDD}
C {devices/lab_pin.sym} 4580 300 0 0 {name=l432 lab=IB}
C {devices/lab_pin.sym} 4620 300 2 0 {name=l433 lab=VDD}
T {same load as the on half} 4630 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 400 0 0 {name=MDOFF L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 430 0 0 {name=l434 lab=VSS}
C {devices/lab_pin.sym} 4580 400 0 0 {name=l435 lab=TOFF}
C {devices/lab_pin.sym} 4620 400 2 0 {name=l436 lab=VSS}
T {same detector as the on half} 4560 460 0 0 0.2 0.2 {}
N 4620 330 4620 370 {lab=DOFF}
N 4620 350 4780 350 {lab=DOFF}
C {devices/lab_pin.sym} 4700 350 0 0 {name=l437 lab=DOFF}
C {sky130_fd_pr/pfet_01v8.sym} 4800 300 0 0 {name=MPAOFF L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 270 0 0 {name=l438 lab=VDD}
C {devices/lab_pin.sym} 4820 300 2 0 {name=l439 lab=VDD}
T {skewed high to trip early} 4830 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 400 0 0 {name=MNAOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 430 0 0 {name=l440 lab=VSS}
C {devices/lab_pin.sym} 4820 400 2 0 {name=l441 lab=VSS}
T {minimum, weak against MPAOFF} 4830 415 0 0 0.2 0.2 {}
N 4780 300 4780 400 {lab=DOFF}
N 4820 330 4820 370 {lab=DOFFA}
N 4820 350 4980 350 {lab=DOFFA}
C {devices/lab_pin.sym} 4900 350 0 0 {name=l442 lab=DOFFA}
C {sky130_fd_pr/nfet_01v8.sym} 5000 400 0 0 {name=MFBOFF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 370 2 0 {name=l443 lab=DOFF}
C {devices/lab_pin.sym} 5020 400 2 0 {name=l444 lab=VSS}
T {snaps the edge, holds DONE until RUN falls} 5030 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 500 0 0 {name=MFEOFF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4980 500 0 0 {name=l445 lab=RUN_OFF}
C {devices/lab_pin.sym} 5020 530 0 0 {name=l446 lab=VSS}
C {devices/lab_pin.sym} 5020 500 2 0 {name=l447 lab=VSS}
T {W=1 like MFBOFF} 5030 515 0 0 0.2 0.2 {}
N 4980 350 4980 400 {lab=DOFFA}
N 5020 430 5020 470 {lab=DOFFF}
C {devices/lab_pin.sym} 5020 450 2 0 {name=l448 lab=DOFFF}
C {sky130_fd_pr/pfet_01v8.sym} 5200 300 0 0 {name=MPBOFF L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 270 0 0 {name=l449 lab=VDD}
C {devices/lab_pin.sym} 5220 300 2 0 {name=l450 lab=VDD}
T {trips late, after the snap} 5230 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 400 0 0 {name=MNBOFF L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 430 0 0 {name=l451 lab=VSS}
C {devices/lab_pin.sym} 5220 400 2 0 {name=l452 lab=VSS}
T {L=0.5 weakens the late trip} 5230 415 0 0 0.2 0.2 {}
N 4980 350 5180 350 {lab=DOFFA}
N 5180 300 5180 400 {lab=DOFFA}
N 5220 330 5220 370 {lab=DOFFB}
N 5220 350 5380 350 {lab=DOFFB}
C {devices/lab_pin.sym} 5300 350 0 0 {name=l453 lab=DOFFB}
C {sky130_fd_pr/pfet_01v8.sym} 5400 300 0 0 {name=MPCOFF L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 270 0 0 {name=l454 lab=VDD}
C {devices/lab_pin.sym} 5420 300 2 0 {name=l455 lab=VDD}
T {minimum output inverter} 5430 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 400 0 0 {name=MNCOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 430 0 0 {name=l456 lab=VSS}
C {devices/lab_pin.sym} 5420 400 2 0 {name=l457 lab=VSS}
T {minimum output inverter} 5430 415 0 0 0.2 0.2 {}
N 5380 300 5380 400 {lab=DOFFB}
N 5420 330 5420 370 {lab=DONE_OFF}
N 5420 350 5480 350 {lab=DONE_OFF}
C {devices/lab_pin.sym} 5480 350 2 0 {name=l458 lab=DONE_OFF}
C {sky130_fd_pr/pfet_01v8.sym} 5800 100 0 0 {name=MPRPFET L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 70 0 0 {name=l600 lab=VDD}
C {devices/lab_pin.sym} 5820 100 2 0 {name=l601 lab=VDD}
T {minimum run inverter} 5830 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 200 0 0 {name=MNRPFET L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 230 0 0 {name=l602 lab=VSS}
C {devices/lab_pin.sym} 5820 200 2 0 {name=l603 lab=VSS}
T {minimum run inverter} 5830 215 0 0 0.2 0.2 {}
N 5780 100 5780 200 {lab=RUN_PFET}
C {devices/lab_pin.sym} 5780 100 0 0 {name=l604 lab=RUN_PFET}
N 5820 130 5820 170 {lab=RUNB_PFET}
N 5820 150 5880 150 {lab=RUNB_PFET}
C {devices/lab_pin.sym} 5880 150 2 0 {name=l605 lab=RUNB_PFET}
C {sky130_fd_pr/pfet_01v8.sym} 6000 0 0 0 {name=MSWPFET L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 -30 0 0 {name=l606 lab=VDD}
C {devices/lab_pin.sym} 5980 0 0 0 {name=l607 lab=RUNB_PFET}
C {devices/lab_pin.sym} 6020 0 2 0 {name=l608 lab=VDD}
T {W=1 per mirror unit, like MSWON} 6040 -45 0 0 0.2 0.2 {}
N 6020 30 6020 70 {lab=SPFET}
C {devices/lab_pin.sym} 6020 50 0 0 {name=l609 lab=SPFET}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 100 0 0 {name=MPPFET1 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5980 100 0 0 {name=l610 lab=IB}
C {devices/lab_pin.sym} 6020 100 2 0 {name=l611 lab=VDD}
T {unit of the on half} 6030 150 1 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6120 100 0 0 {name=MPPFET2 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6100 100 0 0 {name=l612 lab=IB}
C {devices/lab_pin.sym} 6140 100 2 0 {name=l613 lab=VDD}
T {unit of the on half} 6150 150 1 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6240 100 0 0 {name=MPPFET3 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6220 100 0 0 {name=l614 lab=IB}
C {devices/lab_pin.sym} 6260 100 2 0 {name=l615 lab=VDD}
T {unit of the on half} 6270 150 1 0 0.2 0.2 {}
T {no dummies, the bound needs no ratio} 6320 -45 0 0 0.2 0.2 {}
N 6020 70 6140 70 {lab=SPFET}
N 6140 70 6260 70 {lab=SPFET}
N 6020 130 6140 130 {lab=TPFET}
N 6140 130 6260 130 {lab=TPFET}
N 6020 130 6020 370 {lab=TPFET}
N 6020 220 6220 220 {lab=TPFET}
C {devices/lab_pin.sym} 6120 220 0 0 {name=l616 lab=TPFET}
C {sky130_fd_pr/nfet_01v8.sym} 6200 250 0 0 {name=MRSPFET L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6180 250 0 0 {name=l617 lab=RUNB_PFET}
C {devices/lab_pin.sym} 6220 280 0 0 {name=l618 lab=VSS}
C {devices/lab_pin.sym} 6220 250 2 0 {name=l619 lab=VSS}
T {reset, clears 4.7 pF before the next pulse} 6240 265 0 0 0.2 0.2 {}
T {8 units, about T_ON/3} 6000 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6020 400 0 0 {name=CPFET1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6100 400 0 0 {name=CPFET2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6180 400 0 0 {name=CPFET3 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6260 400 0 0 {name=CPFET4 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6340 400 0 0 {name=CPFET5 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6420 400 0 0 {name=CPFET6 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6500 400 0 0 {name=CPFET7 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6580 400 0 0 {name=CPFET8 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
T {unit of the on half} 6032 375 1 0 0.15 0.15 {}
T {unit of the on half} 6112 375 1 0 0.15 0.15 {}
T {unit of the on half} 6192 375 1 0 0.15 0.15 {}
T {unit of the on half} 6272 375 1 0 0.15 0.15 {}
T {unit of the on half} 6352 375 1 0 0.15 0.15 {}
T {unit of the on half} 6432 375 1 0 0.15 0.15 {}
T {unit of the on half} 6512 375 1 0 0.15 0.15 {}
T {unit of the on half} 6592 375 1 0 0.15 0.15 {}
N 6020 370 6100 370 {lab=TPFET}
N 6100 370 6180 370 {lab=TPFET}
N 6180 370 6260 370 {lab=TPFET}
N 6260 370 6340 370 {lab=TPFET}
N 6340 370 6420 370 {lab=TPFET}
N 6420 370 6500 370 {lab=TPFET}
N 6500 370 6580 370 {lab=TPFET}
N 6020 430 6100 430 {lab=VSS}
N 6100 430 6180 430 {lab=VSS}
N 6180 430 6260 430 {lab=VSS}
N 6260 430 6340 430 {lab=VSS}
N 6340 430 6420 430 {lab=VSS}
N 6420 430 6500 430 {lab=VSS}
N 6500 430 6580 430 {lab=VSS}
C {devices/lab_pin.sym} 6580 430 2 0 {name=l620 lab=VSS}
T {threshold detector} 6780 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6800 300 0 0 {name=MLPFET L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6820 270 0 0 {name=l621 lab=VDD}
C {devices/lab_pin.sym} 6780 300 0 0 {name=l622 lab=IB}
C {devices/lab_pin.sym} 6820 300 2 0 {name=l623 lab=VDD}
T {same load as the on half} 6830 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6800 400 0 0 {name=MDPFET L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6820 430 0 0 {name=l624 lab=VSS}
C {devices/lab_pin.sym} 6780 400 0 0 {name=l625 lab=TPFET}
C {devices/lab_pin.sym} 6820 400 2 0 {name=l626 lab=VSS}
T {same detector as the on half} 6760 460 0 0 0.2 0.2 {}
N 6820 330 6820 370 {lab=DPFET}
N 6820 350 6980 350 {lab=DPFET}
C {devices/lab_pin.sym} 6900 350 0 0 {name=l627 lab=DPFET}
C {sky130_fd_pr/pfet_01v8.sym} 7000 300 0 0 {name=MPAPFET L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7020 270 0 0 {name=l628 lab=VDD}
C {devices/lab_pin.sym} 7020 300 2 0 {name=l629 lab=VDD}
T {skewed high to trip early} 7030 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 400 0 0 {name=MNAPFET L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7020 430 0 0 {name=l630 lab=VSS}
C {devices/lab_pin.sym} 7020 400 2 0 {name=l631 lab=VSS}
T {minimum, weak against MPAPFET} 7030 415 0 0 0.2 0.2 {}
N 6980 300 6980 400 {lab=DPFET}
N 7020 330 7020 370 {lab=DPFETA}
N 7020 350 7180 350 {lab=DPFETA}
C {devices/lab_pin.sym} 7100 350 0 0 {name=l632 lab=DPFETA}
C {sky130_fd_pr/nfet_01v8.sym} 7200 400 0 0 {name=MFBPFET L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 370 2 0 {name=l633 lab=DPFET}
C {devices/lab_pin.sym} 7220 400 2 0 {name=l634 lab=VSS}
T {snaps the edge, holds DONE until RUN falls} 7230 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 500 0 0 {name=MFEPFET L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7180 500 0 0 {name=l635 lab=RUN_PFET}
C {devices/lab_pin.sym} 7220 530 0 0 {name=l636 lab=VSS}
C {devices/lab_pin.sym} 7220 500 2 0 {name=l637 lab=VSS}
T {W=1 like MFBPFET} 7230 515 0 0 0.2 0.2 {}
N 7180 350 7180 400 {lab=DPFETA}
N 7220 430 7220 470 {lab=DPFETF}
C {devices/lab_pin.sym} 7220 450 2 0 {name=l638 lab=DPFETF}
C {sky130_fd_pr/pfet_01v8.sym} 7400 300 0 0 {name=MPBPFET L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7420 270 0 0 {name=l639 lab=VDD}
C {devices/lab_pin.sym} 7420 300 2 0 {name=l640 lab=VDD}
T {trips late, after the snap} 7430 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7400 400 0 0 {name=MNBPFET L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7420 430 0 0 {name=l641 lab=VSS}
C {devices/lab_pin.sym} 7420 400 2 0 {name=l642 lab=VSS}
T {L=0.5 weakens the late trip} 7430 415 0 0 0.2 0.2 {}
N 7180 350 7380 350 {lab=DPFETA}
N 7380 300 7380 400 {lab=DPFETA}
N 7420 330 7420 370 {lab=DPFETB}
N 7420 350 7580 350 {lab=DPFETB}
C {devices/lab_pin.sym} 7500 350 0 0 {name=l643 lab=DPFETB}
C {sky130_fd_pr/pfet_01v8.sym} 7600 300 0 0 {name=MPCPFET L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7620 270 0 0 {name=l644 lab=VDD}
C {devices/lab_pin.sym} 7620 300 2 0 {name=l645 lab=VDD}
T {minimum output inverter} 7630 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7600 400 0 0 {name=MNCPFET L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7620 430 0 0 {name=l646 lab=VSS}
C {devices/lab_pin.sym} 7620 400 2 0 {name=l647 lab=VSS}
T {minimum output inverter} 7630 415 0 0 0.2 0.2 {}
N 7580 300 7580 400 {lab=DPFETB}
N 7620 330 7620 370 {lab=DONE_PFET}
N 7620 350 7680 350 {lab=DONE_PFET}
C {devices/lab_pin.sym} 7680 350 2 0 {name=l648 lab=DONE_PFET}
