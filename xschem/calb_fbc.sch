v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -300 -260 0 0 0.3 0.3 {}
T {input pair and hysteresis} 100 -300 0 0 0.3 0.3 {}
T {second stage} 560 -60 0 0 0.3 0.3 {}
T {output} 780 -60 0 0 0.3 0.3 {}
T {wire loads} -300 270 0 0 0.3 0.3 {}
T {hysteresis sits on the VREF side, so FB sees no switched branch} 360 -300 0 0 0.2 0.2 {}
T {W=1 L=4 mirror} -270 110 0 0 0.2 0.2 {}
T {L=8 halves the copy} -130 110 0 0 0.2 0.2 {}
T {W=2 L=4} -130 -90 0 0 0.2 0.2 {}
T {200 nA tail, W=8 L=4} 230 -250 0 0 0.2 0.2 {}
T {W=8 L=5 pair for offset} 10 -120 0 0 0.2 0.2 {}
T {matched to M5} 330 -100 0 0 0.2 0.2 {}
T {switch, on while EN is high} 490 -140 0 0 0.2 0.2 {}
T {W=1 L=10 adds 3 mV at FB} 490 -10 0 0 0.2 0.2 {}
T {L=16 load for offset} 20 200 0 0 0.2 0.2 {}
T {matched to M9} 330 200 0 0 0.2 0.2 {}
T {lvt clamp holds OUT1 near the trip} 190 -10 0 0 0.2 0.2 {}
T {50 nA load} 630 30 0 0 0.2 0.2 {}
T {small gate for speed} 630 170 0 0 0.2 0.2 {}
T {L=1 limits crowbar} 810 30 0 0 0.2 0.2 {}
T {output inverter} 970 30 0 0 0.2 0.2 {}
N -400 40 -320 40 {lab=IB}
N -320 40 -280 40 {lab=IB}
N -320 40 -320 100 {lab=IB}
N -280 40 -280 70 {lab=IB}
N -280 40 -200 40 {lab=IB}
N -200 40 -200 100 {lab=IB}
N -200 100 -180 100 {lab=IB}
N -280 130 -280 180 {lab=VSS}
N -400 180 -280 180 {lab=VSS}
N -280 180 -140 180 {lab=VSS}
N -140 130 -140 180 {lab=VSS}
N -140 70 -140 0 {lab=PB}
N -140 0 -140 -70 {lab=PB}
N -180 -100 -180 0 {lab=PB}
N -180 0 -140 0 {lab=PB}
N -140 0 -60 0 {lab=PB}
N -140 -130 -140 -180 {lab=VDD}
N -400 -180 -140 -180 {lab=VDD}
N 220 -170 220 -140 {lab=TAIL}
N 120 -140 220 -140 {lab=TAIL}
N 220 -140 320 -140 {lab=TAIL}
N 320 -140 480 -140 {lab=TAIL}
N 120 -140 120 -110 {lab=TAIL}
N 320 -140 320 -110 {lab=TAIL}
N 20 -80 80 -80 {lab=FB}
N 480 -80 480 -30 {lab=HS}
N 120 -50 120 100 {lab=N1}
N 120 100 120 130 {lab=N1}
N 80 160 80 100 {lab=N1}
N 80 100 120 100 {lab=N1}
N 120 100 200 100 {lab=N1}
N 200 100 200 160 {lab=N1}
N 200 160 280 160 {lab=N1}
N 320 -50 320 40 {lab=OUT1}
N 320 40 320 130 {lab=OUT1}
N 120 190 120 230 {lab=VSS}
N 120 230 320 230 {lab=VSS}
N 320 190 320 230 {lab=VSS}
N 620 70 620 100 {lab=OUT2}
N 620 100 620 130 {lab=OUT2}
N 620 100 700 100 {lab=OUT2}
N 700 100 760 100 {lab=OUT2}
N 760 40 760 100 {lab=OUT2}
N 760 100 760 160 {lab=OUT2}
N 800 70 800 100 {lab=ENB}
N 800 100 800 130 {lab=ENB}
N 800 100 880 100 {lab=ENB}
N 880 100 920 100 {lab=ENB}
N 920 40 920 100 {lab=ENB}
N 920 100 920 160 {lab=ENB}
N 960 70 960 100 {lab=EN}
N 960 100 960 130 {lab=EN}
N 960 100 1060 100 {lab=EN}
C {devices/iopin.sym} -400 -180 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 180 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 40 0 1 {name=p3 lab=IB}
C {devices/iopin.sym} 20 -80 0 1 {name=p4 lab=FB}
C {devices/iopin.sym} 20 -20 0 1 {name=p5 lab=VREF}
C {devices/iopin.sym} 1060 100 0 0 {name=p6 lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=M1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 100 0 1 {name=l1 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -160 100 0 0 {name=M2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 100 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -160 -100 0 0 {name=M3 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 -100 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -60 0 0 1 {name=l4 lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M4 L=4 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l5 lab=PB}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -80 0 0 {name=M5 L=5 W=8 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 0 0 {name=M6 L=5 W=8 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l9 lab=VREF}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 -110 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -110 0 0 {name=l11 lab=ENB}
C {devices/lab_pin.sym} 480 -110 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=M7 L=10 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 0 0 0 {name=l13 lab=VREF}
C {devices/lab_pin.sym} 480 0 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 480 30 0 1 {name=l15 lab=N1}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=M9 L=16 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 160 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=M10 L=16 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 160 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 120 230 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 40 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 10 0 1 {name=l19 lab=OUT1}
C {devices/lab_pin.sym} 220 40 0 0 {name=l20 lab=OUT1}
C {devices/lab_pin.sym} 260 70 0 1 {name=l21 lab=N1}
C {devices/lab_pin.sym} 260 40 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 40 0 0 {name=M12 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 40 0 0 {name=l23 lab=PB}
C {devices/lab_pin.sym} 620 10 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 620 40 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 160 0 0 {name=l26 lab=OUT1}
C {devices/lab_pin.sym} 620 190 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 620 160 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 40 0 0 {name=M14 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 10 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 800 40 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 160 0 0 {name=M13 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 190 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 800 160 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 940 40 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 10 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 960 40 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 160 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 190 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 960 160 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l51 lab=TAIL}
C {devices/lab_pin.sym} 200 100 0 1 {name=l52 lab=N1}
C {devices/lab_pin.sym} 320 40 0 1 {name=l53 lab=OUT1}
C {devices/lab_pin.sym} 700 100 0 1 {name=l54 lab=OUT2}
C {devices/lab_pin.sym} 880 100 0 1 {name=l55 lab=ENB}
C {devices/lab_pin.sym} 480 -80 0 1 {name=l56 lab=HS}
C {devices/parax_cap.sym} -300 320 0 0 {name=Cw1 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -300 310 0 0 {name=l40 lab=IB}
C {devices/parax_cap.sym} -200 320 0 0 {name=Cw2 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -200 310 0 0 {name=l41 lab=PB}
C {devices/parax_cap.sym} -100 320 0 0 {name=Cw3 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -100 310 0 0 {name=l42 lab=TAIL}
C {devices/parax_cap.sym} 0 320 0 0 {name=Cw4 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 0 310 0 0 {name=l43 lab=FB}
C {devices/parax_cap.sym} 100 320 0 0 {name=Cw5 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 100 310 0 0 {name=l44 lab=VREF}
C {devices/parax_cap.sym} 200 320 0 0 {name=Cw6 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 200 310 0 0 {name=l45 lab=N1}
C {devices/parax_cap.sym} 300 320 0 0 {name=Cw7 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 300 310 0 0 {name=l46 lab=OUT1}
C {devices/parax_cap.sym} 400 320 0 0 {name=Cw8 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 400 310 0 0 {name=l47 lab=HS}
C {devices/parax_cap.sym} 500 320 0 0 {name=Cw9 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 500 310 0 0 {name=l48 lab=OUT2}
C {devices/parax_cap.sym} 600 320 0 0 {name=Cw10 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 600 310 0 0 {name=l49 lab=ENB}
C {devices/parax_cap.sym} 700 320 0 0 {name=Cw11 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 700 310 0 0 {name=l50 lab=EN}
