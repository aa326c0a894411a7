v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -300 0 0 {name=p3 lab=IB}
C {devices/iopin.sym} -400 -250 0 0 {name=p4 lab=CS}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=CSN}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=CLC_ON}
C {devices/iopin.sym} -400 -100 0 0 {name=p7 lab=ILIM}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {L=8 bias mirror} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=PB}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=IB}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {100 nA into pfet bias} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=PB}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {L=8 for ratio accuracy} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=G}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=PB}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
T {100 nA reference branch} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=G}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l18 lab=CSREF}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 lab=G}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {reference input} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l21 lab=CSREF}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l22 lab=CSN}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l23 lab=VSS}
T {unit of the bias core resistor} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M6 L=4 W=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l24 lab=DEC}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l25 lab=CS}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 lab=G}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l27 lab=VSS}
T {16 copies of M5} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M7 L=8 W=2 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l29 lab=SW}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l30 lab=PB}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l31 lab=VDD}
T {16 copies of M4} 2840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l32 lab=SW}
C {devices/lab_pin.sym} 20 430 0 0 {name=l33 lab=DEC}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=ONB}
C {devices/lab_pin.sym} 20 400 0 0 {name=l35 lab=VDD}
T {drain switch keeps PB quiet} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l36 lab=ONB}
C {devices/lab_pin.sym} 420 430 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 lab=CLC_ON}
C {devices/lab_pin.sym} 420 400 0 0 {name=l39 lab=VSS}
T {enable inverter} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 820 430 0 0 {name=l41 lab=ONB}
C {devices/lab_pin.sym} 780 400 0 0 {name=l42 lab=CLC_ON}
C {devices/lab_pin.sym} 820 400 0 0 {name=l43 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l44 lab=DECB}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 lab=DEC}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l47 lab=VSS}
T {first inverter} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l49 lab=DECB}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l50 lab=DEC}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l51 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l52 lab=ILIM}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l54 lab=DECB}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l55 lab=VSS}
T {output inverter} 2040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l57 lab=ILIM}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l58 lab=DECB}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l59 lab=VDD}
C {devices/parax_cap.sym} -800 0 0 0 {name=Cw1 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -800 -10 0 0 {name=l60 lab=IB}
C {devices/parax_cap.sym} -800 100 0 0 {name=Cw2 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} -800 90 0 0 {name=l61 lab=PB}
C {devices/parax_cap.sym} -800 200 0 0 {name=Cw3 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} -800 190 0 0 {name=l62 lab=G}
C {devices/parax_cap.sym} -800 300 0 0 {name=Cw4 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -800 290 0 0 {name=l63 lab=CSREF}
C {devices/parax_cap.sym} -800 400 0 0 {name=Cw5 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -800 390 0 0 {name=l64 lab=CS}
C {devices/parax_cap.sym} -800 500 0 0 {name=Cw6 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 490 0 0 {name=l65 lab=CSN}
C {devices/parax_cap.sym} -800 600 0 0 {name=Cw7 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 590 0 0 {name=l66 lab=DEC}
C {devices/parax_cap.sym} -800 700 0 0 {name=Cw8 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 690 0 0 {name=l67 lab=SW}
C {devices/parax_cap.sym} -800 800 0 0 {name=Cw9 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 790 0 0 {name=l68 lab=ONB}
C {devices/parax_cap.sym} -800 900 0 0 {name=Cw10 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 890 0 0 {name=l69 lab=CLC_ON}
C {devices/parax_cap.sym} -800 1000 0 0 {name=Cw11 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -800 990 0 0 {name=l70 lab=DECB}
C {devices/parax_cap.sym} -800 1100 0 0 {name=Cw12 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -800 1090 0 0 {name=l71 lab=ILIM}
