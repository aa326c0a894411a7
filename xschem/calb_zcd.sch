v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias and replica} 0 -320 0 0 0.3 0.3 {}
T {reference branch} 500 -320 0 0 0.3 0.3 {}
T {input branch} 760 -320 0 0 0.3 0.3 {}
T {vout inverter} 1040 -320 0 0 0.3 0.3 {}
T {level shifter} 1260 -320 0 0 0.3 0.3 {}
T {arm delay} 1640 -320 0 0 0.3 0.3 {}
T {lxhi gate} 1960 -320 0 0 0.3 0.3 {}
T {zc gate} 1960 280 0 0 0.3 0.3 {}
T {wire loads} 0 980 0 0 0.3 0.3 {}
T {100 nA in, unit of every sink} -20 60 0 0 0.2 0.2 {}
T {5 units, 0.5 uA} 240 20 0 0 0.2 0.2 {}
T {replica at the armed density} 240 -250 0 0 0.2 0.2 {}
T {holds PG against VOUT} 380 -110 0 0 0.2 0.2 {}
T {lvt W=120 L=1 pair for offset} 640 -270 0 0 0.2 0.2 {}
T {transmission gate closes the diode while armed} 500 210 0 0 0.2 0.2 {}
T {either half alone starves at one ss corner} 500 230 0 0 0.2 0.2 {}
T {110 units} 640 150 0 0 0.2 0.2 {}
T {n-well on VOUT, since a well on LX} 840 -270 0 0 0.2 0.2 {}
T {couples each LX edge into PG} 840 -250 0 0 0.2 0.2 {}
T {129 against 110 units trips about 5 mV early} 840 190 0 0 0.2 0.2 {}
T {one unit keeps DN low while disarmed} 840 80 0 0 0.2 0.2 {}
T {high threshold for speed} 1140 60 0 0 0.2 0.2 {}
T {only nfet gates see VOUT levels} 1260 20 0 0 0.2 0.2 {}
T {zc waits for the lx path} 1640 -20 0 0 0.2 0.2 {}
T {each output needs the other low} 1960 210 0 0 0.2 0.2 {}
T {end of burst} 700 280 0 0 0.3 0.3 {}
T {minimum switch} 740 350 0 0 0.2 0.2 {}
T {10 more reference units while EN is low} 740 450 0 0 0.2 0.2 {}
T {trips near zero when no on phase follows, so the} 700 520 0 0 0.2 0.2 {}
T {body diode is left no forward current} 700 540 0 0 0.2 0.2 {}
T {minimum inverter} 940 470 0 0 0.2 0.2 {}
N -60 -60 40 -60 {lab=IB}
N 40 -60 80 -60 {lab=IB}
N 40 -60 40 0 {lab=IB}
N 80 -60 80 -30 {lab=IB}
N 180 -200 180 -140 {lab=PG}
N 180 -140 220 -140 {lab=PG}
N 220 -170 220 -140 {lab=PG}
N 220 -140 220 -30 {lab=PG}
N 220 -140 300 -140 {lab=PG}
N 300 -140 360 -140 {lab=PG}
N 620 -170 620 -150 {lab=PD}
N 620 -150 620 -130 {lab=PD}
N 620 -70 620 -40 {lab=PG}
N 620 -130 700 -130 {lab=PD}
N 620 -70 700 -70 {lab=PG}
N 620 -40 620 -10 {lab=PG}
N 620 -40 540 -40 {lab=PG}
N 540 -40 540 -200 {lab=PG}
N 540 -200 580 -200 {lab=PG}
N 620 50 620 80 {lab=NA}
N 620 80 620 110 {lab=NA}
N 820 -170 820 -40 {lab=DN}
N 820 -40 820 -10 {lab=DN}
N 820 -40 980 -40 {lab=DN}
N 980 -40 980 -10 {lab=DN}
N 820 50 820 80 {lab=NI}
N 820 80 820 110 {lab=NI}
N 1040 -40 1080 -40 {lab=DN}
N 1080 -100 1080 -40 {lab=DN}
N 1080 -40 1080 20 {lab=DN}
N 1120 -70 1120 -40 {lab=DNB}
N 1120 -40 1120 -10 {lab=DNB}
N 1120 -40 1180 -40 {lab=DNB}
N 1320 -170 1320 -130 {lab=HB}
N 1320 -130 1320 -90 {lab=HB}
N 1320 -130 1400 -130 {lab=HB}
N 1400 -130 1400 -200 {lab=HB}
N 1400 -200 1440 -200 {lab=HB}
N 1480 -170 1480 -110 {lab=H}
N 1480 -110 1480 -90 {lab=H}
N 1480 -110 1540 -110 {lab=H}
N 1540 -110 1540 -260 {lab=H}
N 1540 -260 1260 -260 {lab=H}
N 1260 -260 1260 -200 {lab=H}
N 1260 -200 1280 -200 {lab=H}
N 1540 -110 1600 -110 {lab=H}
N 1640 -140 1680 -140 {lab=ARM}
N 1680 -200 1680 -140 {lab=ARM}
N 1680 -140 1680 -80 {lab=ARM}
N 1720 -170 1720 -140 {lab=ARMB}
N 1720 -140 1720 -110 {lab=ARMB}
N 1720 -140 1780 -140 {lab=ARMB}
N 1780 -140 1800 -140 {lab=ARMB}
N 1800 -200 1800 -140 {lab=ARMB}
N 1800 -140 1800 -80 {lab=ARMB}
N 1840 -170 1840 -140 {lab=ARMD}
N 1840 -140 1840 -110 {lab=ARMD}
N 1840 -140 1900 -140 {lab=ARMD}
N 2020 -170 2020 -140 {lab=XA}
N 2120 -170 2120 -140 {lab=XA}
N 2220 -170 2220 -140 {lab=XA}
N 2020 -140 2120 -140 {lab=XA}
N 2120 -140 2220 -140 {lab=XA}
N 2220 -140 2220 -110 {lab=XA}
N 2220 -140 2320 -140 {lab=XA}
N 2220 -50 2220 -30 {lab=N1}
N 2220 -30 2220 -10 {lab=N1}
N 2220 50 2220 70 {lab=N2}
N 2220 70 2220 90 {lab=N2}
N 2320 -200 2320 -140 {lab=XA}
N 2320 -140 2320 -80 {lab=XA}
N 2360 -170 2360 -140 {lab=LXHI}
N 2360 -140 2360 -110 {lab=LXHI}
N 2360 -140 2440 -140 {lab=LXHI}
N 2020 430 2020 460 {lab=XB}
N 2120 430 2120 460 {lab=XB}
N 2220 430 2220 460 {lab=XB}
N 2020 460 2120 460 {lab=XB}
N 2120 460 2220 460 {lab=XB}
N 2220 460 2220 490 {lab=XB}
N 2220 460 2320 460 {lab=XB}
N 2220 550 2220 570 {lab=N3}
N 2220 570 2220 590 {lab=N3}
N 2220 650 2220 670 {lab=N4}
N 2220 670 2220 690 {lab=N4}
N 2320 400 2320 460 {lab=XB}
N 2320 460 2320 520 {lab=XB}
N 2360 430 2360 460 {lab=ZC}
N 2360 460 2360 490 {lab=ZC}
N 2360 460 2440 460 {lab=ZC}
N 620 80 720 80 {lab=NA}
N 720 80 720 330 {lab=NA}
N 720 390 720 410 {lab=NE}
N 720 410 720 430 {lab=NE}
N 880 360 880 420 {lab=EN}
N 880 420 880 480 {lab=EN}
N 840 420 880 420 {lab=EN}
N 920 390 920 420 {lab=ENB}
N 920 420 920 450 {lab=ENB}
N 920 420 980 420 {lab=ENB}
C {devices/iopin.sym} -200 -260 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -220 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -60 -60 0 1 {name=p3 lab=IB}
C {devices/iopin.sym} -200 -140 0 1 {name=p4 lab=LX}
C {devices/iopin.sym} -200 -100 0 1 {name=p5 lab=VOUT}
C {devices/iopin.sym} -200 -20 0 1 {name=p6 lab=ARM}
C {devices/iopin.sym} 2440 460 0 0 {name=p7 lab=ZC}
C {devices/iopin.sym} 2440 -140 0 0 {name=p8 lab=LXHI}
C {devices/iopin.sym} -200 20 0 1 {name=p9 lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 60 0 0 0 {name=M1 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 30 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 80 0 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=2 W=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M3 L=1 W=5.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l6 lab=VOUT}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l7 lab=VOUT}
C {devices/lab_pin.sym} 300 -140 0 1 {name=l8 lab=PG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -110 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -80 0 1 {name=l9 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M4 L=1 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l10 lab=VOUT}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l11 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=M5 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l12 lab=ARMB}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l13 lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 680 -100 0 0 {name=M38 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l133 lab=ARM}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l132 lab=PD}
C {devices/lab_pin.sym} 540 -40 0 0 {name=l14 lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 600 20 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 20 0 0 {name=l15 lab=ARM}
C {devices/lab_pin.sym} 620 20 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=M7 L=2 W=1 nf=1 mult=110 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 140 0 0 {name=l17 lab=IB}
C {devices/lab_pin.sym} 620 170 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 620 140 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 620 80 0 1 {name=l20 lab=NA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=M8 L=1 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l21 lab=PG}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l22 lab=LX}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l23 lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 800 20 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 20 0 0 {name=l24 lab=ARM}
C {devices/lab_pin.sym} 820 20 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=M10 L=2 W=1 nf=1 mult=129 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 140 0 0 {name=l26 lab=IB}
C {devices/lab_pin.sym} 820 170 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 820 140 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 820 80 0 1 {name=l29 lab=NI}
C {sky130_fd_pr/nfet_01v8.sym} 960 20 0 0 {name=M11 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 20 0 0 {name=l30 lab=IB}
C {devices/lab_pin.sym} 980 50 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 980 20 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 980 -40 0 1 {name=l33 lab=DN}
C {devices/lab_pin.sym} 1040 -40 0 0 {name=l34 lab=DN}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l35 lab=VOUT}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l36 lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 1100 20 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1180 -40 0 1 {name=l39 lab=DNB}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l41 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -200 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -230 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1480 -200 0 1 {name=l43 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=M14 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l44 lab=DN}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -60 0 0 {name=M15 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -60 0 0 {name=l47 lab=DNB}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 1480 -60 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1400 -130 0 1 {name=l50 lab=HB}
C {devices/lab_pin.sym} 1600 -110 0 1 {name=l51 lab=H}
C {devices/lab_pin.sym} 1640 -140 0 0 {name=l52 lab=ARM}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=M18 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -80 0 0 {name=M19 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1720 -80 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1780 -140 0 1 {name=l57 lab=ARMB}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -200 0 0 {name=M20 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -230 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1840 -200 0 1 {name=l59 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -80 0 0 {name=M21 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -50 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1840 -80 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1900 -140 0 1 {name=l62 lab=ARMD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M22 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l63 lab=ARM}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l65 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=M23 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l66 lab=H}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=M24 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l69 lab=XB}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l71 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -80 0 0 {name=M25 L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -80 0 0 {name=l72 lab=ARM}
C {devices/lab_pin.sym} 2220 -80 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 20 0 0 {name=M26 L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 20 0 0 {name=l74 lab=H}
C {devices/lab_pin.sym} 2220 20 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 120 0 0 {name=M27 L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 120 0 0 {name=l76 lab=XB}
C {devices/lab_pin.sym} 2220 150 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 2220 120 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l79 lab=N1}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l80 lab=N2}
C {devices/lab_pin.sym} 2320 -140 0 1 {name=l81 lab=XA}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -200 0 0 {name=M28 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -230 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 2360 -200 0 1 {name=l83 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -80 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -50 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 2360 -80 0 1 {name=l85 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=M30 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l86 lab=ARMD}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=M31 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l89 lab=HB}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l91 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=M32 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l92 lab=XA}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 520 0 0 {name=M33 L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 520 0 0 {name=l95 lab=ARMD}
C {devices/lab_pin.sym} 2220 520 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 620 0 0 {name=M34 L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 620 0 0 {name=l97 lab=HB}
C {devices/lab_pin.sym} 2220 620 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 720 0 0 {name=M35 L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 720 0 0 {name=l99 lab=XA}
C {devices/lab_pin.sym} 2220 750 0 1 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 2220 720 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l102 lab=N3}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l103 lab=N4}
C {devices/lab_pin.sym} 2320 460 0 1 {name=l104 lab=XB}
C {sky130_fd_pr/pfet_01v8.sym} 2340 400 0 0 {name=M36 L=0.25 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 370 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 2360 400 0 1 {name=l106 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 520 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 550 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2360 520 0 1 {name=l108 lab=VSS}
C {devices/parax_cap.sym} 0 1040 0 0 {name=Cw1 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l110 lab=IB}
C {devices/parax_cap.sym} 100 1040 0 0 {name=Cw2 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 100 1030 0 0 {name=l111 lab=PG}
C {devices/parax_cap.sym} 200 1040 0 0 {name=Cw3 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l112 lab=PD}
C {devices/parax_cap.sym} 300 1040 0 0 {name=Cw4 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l113 lab=NA}
C {devices/parax_cap.sym} 400 1040 0 0 {name=Cw5 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l114 lab=DN}
C {devices/parax_cap.sym} 500 1040 0 0 {name=Cw6 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l115 lab=NI}
C {devices/parax_cap.sym} 600 1040 0 0 {name=Cw7 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l116 lab=DNB}
C {devices/parax_cap.sym} 700 1040 0 0 {name=Cw8 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 700 1030 0 0 {name=l117 lab=H}
C {devices/parax_cap.sym} 800 1040 0 0 {name=Cw9 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l118 lab=HB}
C {devices/parax_cap.sym} 900 1040 0 0 {name=Cw10 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l119 lab=ARMB}
C {devices/parax_cap.sym} 1000 1040 0 0 {name=Cw11 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l120 lab=ARMD}
C {devices/parax_cap.sym} 1100 1040 0 0 {name=Cw12 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1100 1030 0 0 {name=l121 lab=XA}
C {devices/parax_cap.sym} 1200 1040 0 0 {name=Cw13 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l122 lab=XB}
C {devices/parax_cap.sym} 1300 1040 0 0 {name=Cw14 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1300 1030 0 0 {name=l123 lab=N1}
C {devices/parax_cap.sym} 1400 1040 0 0 {name=Cw15 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1400 1030 0 0 {name=l124 lab=N2}
C {devices/parax_cap.sym} 1500 1040 0 0 {name=Cw16 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l125 lab=N3}
C {devices/parax_cap.sym} 1600 1040 0 0 {name=Cw17 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1600 1030 0 0 {name=l126 lab=N4}
C {devices/parax_cap.sym} 1700 1040 0 0 {name=Cw18 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l127 lab=LXHI}
C {devices/parax_cap.sym} 1800 1040 0 0 {name=Cw19 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 1800 1030 0 0 {name=l128 lab=ZC}
C {devices/parax_cap.sym} 1900 1040 0 0 {name=Cw20 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 1900 1030 0 0 {name=l129 lab=LX}
C {devices/parax_cap.sym} 2000 1040 0 0 {name=Cw21 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 2000 1030 0 0 {name=l130 lab=VOUT}
C {devices/parax_cap.sym} 2100 1040 0 0 {name=Cw22 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 2100 1030 0 0 {name=l131 lab=ARM}
C {sky130_fd_pr/nfet_01v8.sym} 700 360 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 360 0 0 {name=l138 lab=ENB}
C {devices/lab_pin.sym} 720 360 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 720 410 0 1 {name=l140 lab=NE}
C {sky130_fd_pr/nfet_01v8.sym} 700 460 0 0 {name=M39 L=2 W=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 460 0 0 {name=l141 lab=IB}
C {devices/lab_pin.sym} 720 490 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 720 460 0 1 {name=l143 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 360 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 330 0 1 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 920 360 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 840 420 0 0 {name=l146 lab=EN}
C {devices/lab_pin.sym} 980 420 0 1 {name=l147 lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 510 0 1 {name=l148 lab=VSS}
C {devices/lab_pin.sym} 920 480 0 1 {name=l149 lab=VSS}
C {devices/parax_cap.sym} 2200 1040 0 0 {name=Cw23 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 2200 1030 0 0 {name=l150 lab=NE}
C {devices/parax_cap.sym} 2300 1040 0 0 {name=Cw24 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 2300 1030 0 0 {name=l151 lab=ENB}
C {devices/parax_cap.sym} 2400 1040 0 0 {name=Cw25 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 2400 1030 0 0 {name=l152 lab=EN}
