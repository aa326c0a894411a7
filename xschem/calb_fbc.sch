v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -300 0 0 {name=p3 lab=IB}
C {devices/iopin.sym} -400 -250 0 0 {name=p4 lab=FB}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=VREF}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {L=4 bias mirror} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=PB}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=IB}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {L=8 halves the bias branch} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=PB}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {L=4 bias mirror} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=4 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=TAIL}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=PB}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
T {200 nA tail} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 L=5 W=8 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l18 lab=N1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 lab=FB}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=VDD}
T {W=8 L=5 pair for offset} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6 L=5 W=8 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l22 lab=OUT1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l23 lab=VREF}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDD}
T {matched to M5} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M7 L=10 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l25 lab=HS}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l26 lab=N1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l27 lab=FB}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l28 lab=VDD}
T {W=1 L=10 adds 5 mV while EN is high} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l29 lab=TAIL}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l30 lab=HS}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l31 lab=ENB}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l32 lab=VDD}
T {hysteresis switch} 2840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 L=16 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 lab=N1}
C {devices/lab_pin.sym} 20 430 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l35 lab=N1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
T {L=16 load for offset} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M10 L=16 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l37 lab=OUT1}
C {devices/lab_pin.sym} 420 430 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 380 400 0 0 {name=l39 lab=N1}
C {devices/lab_pin.sym} 420 400 0 0 {name=l40 lab=VSS}
T {matched to M9} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l41 lab=OUT2}
C {devices/lab_pin.sym} 820 430 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 780 400 0 0 {name=l43 lab=OUT1}
C {devices/lab_pin.sym} 820 400 0 0 {name=l44 lab=VSS}
T {small gate for speed} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M12 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l46 lab=OUT2}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l47 lab=PB}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l48 lab=VDD}
T {50 nA load} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l49 lab=OUT1}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l50 lab=N1}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l51 lab=OUT1}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l52 lab=VSS}
T {clamp keeps OUT1 near the trip} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M13 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l53 lab=ENB}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l55 lab=OUT2}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l56 lab=VSS}
T {L=1 limits crowbar} 2040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=M14 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l58 lab=ENB}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l59 lab=OUT2}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l60 lab=VDD}
T {L=1 limits crowbar} 2440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l61 lab=EN}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l63 lab=ENB}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l64 lab=VSS}
T {output inverter} 2840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 20 830 0 0 {name=l66 lab=EN}
C {devices/lab_pin.sym} -20 800 0 0 {name=l67 lab=ENB}
C {devices/lab_pin.sym} 20 800 0 0 {name=l68 lab=VDD}
T {output inverter} 40 840 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} -800 0 0 0 {name=Cw1 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -800 -10 0 0 {name=l69 lab=IB}
C {devices/parax_cap.sym} -800 100 0 0 {name=Cw2 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -800 90 0 0 {name=l70 lab=PB}
C {devices/parax_cap.sym} -800 200 0 0 {name=Cw3 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 190 0 0 {name=l71 lab=TAIL}
C {devices/parax_cap.sym} -800 300 0 0 {name=Cw4 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 290 0 0 {name=l72 lab=FB}
C {devices/parax_cap.sym} -800 400 0 0 {name=Cw5 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 390 0 0 {name=l73 lab=VREF}
C {devices/parax_cap.sym} -800 500 0 0 {name=Cw6 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 490 0 0 {name=l74 lab=N1}
C {devices/parax_cap.sym} -800 600 0 0 {name=Cw7 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 590 0 0 {name=l75 lab=OUT1}
C {devices/parax_cap.sym} -800 700 0 0 {name=Cw8 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} -800 690 0 0 {name=l76 lab=HS}
C {devices/parax_cap.sym} -800 800 0 0 {name=Cw9 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 790 0 0 {name=l77 lab=OUT2}
C {devices/parax_cap.sym} -800 900 0 0 {name=Cw10 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 890 0 0 {name=l78 lab=ENB}
C {devices/parax_cap.sym} -800 1000 0 0 {name=Cw11 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 990 0 0 {name=l79 lab=EN}
