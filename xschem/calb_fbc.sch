v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -680 -260 0 0 0.3 0.3 {}
T {input pair} -220 -160 0 0 0.3 0.3 {}
T {hysteresis} 200 -260 0 0 0.3 0.3 {}
T {second stage} 380 -260 0 0 0.3 0.3 {}
T {schmitt trigger} 980 -260 0 0 0.3 0.3 {}
T {output} 1240 -260 0 0 0.3 0.3 {}
T {wire loads} -680 300 0 0 0.3 0.3 {}
T {W=1 L=2 units, IB/4 each} -680 110 0 0 0.2 0.2 {}
T {one unit} -450 110 0 0 0.2 0.2 {}
T {L=4 pfet unit} -400 -160 0 0 0.2 0.2 {}
T {ten units, 2.5 x IB} -20 300 0 0 0.2 0.2 {}
T {regular Vt, which matches better than lvt} -300 190 0 0 0.2 0.2 {}
T {64 um2 a side for 1 mV offset sigma} -300 210 0 0 0.2 0.2 {}
T {0.5 um fingers: less gain, so less lag on a ramp} -300 230 0 0 0.2 0.2 {}
T {L=16 loads for offset} -120 -120 0 0 0.2 0.2 {}
T {two units in series, IB/8 into OUT1 while EN is high} 280 -160 0 0 0.2 0.2 {}
T {L=0.5 switch: an L=0.15 switch leaks 2 nA at ff_hot} 280 -20 0 0 0.2 0.2 {}
T {three units} 500 -190 0 0 0.2 0.2 {}
T {small lvt pair, its offset is divided by the first stage gain} 380 -120 0 0 0.2 0.2 {}
T {W=1 L=1 units for a fast mirror} 440 250 0 0 0.2 0.2 {}
T {source and sink limited to the stage current, so OUT2 cannot flip in tens of ns} 640 190 0 0 0.2 0.2 {}
T {lvt pull-up holds EN high while the rail ramps} 980 180 0 0 0.2 0.2 {}
N -700 0 -580 0 {lab=IB}
N -580 0 -540 0 {lab=IB}
N -540 0 -540 30 {lab=IB}
N -580 0 -580 60 {lab=IB}
N -540 0 -460 0 {lab=IB}
N -460 0 -460 60 {lab=IB}
N -420 -90 -420 -60 {lab=PB}
N -420 -60 -420 30 {lab=PB}
N -460 -120 -460 -60 {lab=PB}
N -460 -60 -420 -60 {lab=PB}
N -420 -60 -360 -60 {lab=PB}
N -260 140 -180 140 {lab=FB}
N 40 140 120 140 {lab=VREF}
N -140 170 -140 200 {lab=TAIL}
N -140 200 -40 200 {lab=TAIL}
N -40 200 0 200 {lab=TAIL}
N 0 200 0 170 {lab=TAIL}
N -40 200 -40 230 {lab=TAIL}
N -140 10 -140 60 {lab=OUT1}
N -140 60 -140 110 {lab=OUT1}
N -140 60 -100 60 {lab=OUT1}
N 0 10 0 60 {lab=DB}
N 0 60 0 110 {lab=DB}
N 40 -20 40 60 {lab=DB}
N 40 60 0 60 {lab=DB}
N -180 -20 -180 -80 {lab=DB}
N -180 -80 40 -80 {lab=DB}
N 40 -80 40 -20 {lab=DB}
N 260 -130 260 -120 {lab=HI1}
N 260 -120 260 -110 {lab=HI1}
N 260 -50 260 -40 {lab=HI2}
N 260 -40 260 -30 {lab=HI2}
N 480 -130 480 -100 {lab=T2}
N 420 -100 480 -100 {lab=T2}
N 480 -100 540 -100 {lab=T2}
N 420 -100 420 -70 {lab=T2}
N 540 -100 540 -70 {lab=T2}
N 420 -10 420 20 {lab=XA}
N 420 20 420 50 {lab=XA}
N 380 80 380 20 {lab=XA}
N 380 20 420 20 {lab=XA}
N 540 -10 540 20 {lab=XB}
N 540 20 540 50 {lab=XB}
N 580 80 580 20 {lab=XB}
N 580 20 540 20 {lab=XB}
N 700 -10 700 20 {lab=PA}
N 660 -40 660 20 {lab=PA}
N 660 20 700 20 {lab=PA}
N 700 20 700 90 {lab=PA}
N 660 -40 660 -100 {lab=PA}
N 660 -100 780 -100 {lab=PA}
N 780 -100 780 -40 {lab=PA}
N 820 -10 820 40 {lab=OUT2}
N 820 40 820 90 {lab=OUT2}
N 820 40 900 40 {lab=OUT2}
N 960 0 1020 0 {lab=OUT2}
N 1020 -120 1020 -40 {lab=OUT2}
N 1020 -40 1020 0 {lab=OUT2}
N 1020 0 1020 40 {lab=OUT2}
N 1020 40 1020 120 {lab=OUT2}
N 1060 -90 1060 -80 {lab=P1}
N 1060 -80 1060 -70 {lab=P1}
N 1060 -80 1110 -80 {lab=P1}
N 1110 -80 1160 -80 {lab=P1}
N 1060 -10 1060 0 {lab=S}
N 1060 0 1060 10 {lab=S}
N 1060 0 1100 0 {lab=S}
N 1100 0 1100 -50 {lab=S}
N 1100 -50 1120 -50 {lab=S}
N 1100 0 1100 110 {lab=S}
N 1100 110 1120 110 {lab=S}
N 1100 0 1200 0 {lab=S}
N 1060 70 1060 80 {lab=N1}
N 1060 80 1060 90 {lab=N1}
N 1060 80 1130 80 {lab=N1}
N 1130 80 1160 80 {lab=N1}
N 1200 0 1240 0 {lab=S}
N 1240 -40 1240 0 {lab=S}
N 1240 0 1240 40 {lab=S}
N 1280 -10 1280 0 {lab=ENB}
N 1280 0 1280 10 {lab=ENB}
N 1280 0 1320 0 {lab=ENB}
N 1320 0 1360 0 {lab=ENB}
N 1360 -40 1360 0 {lab=ENB}
N 1360 0 1360 40 {lab=ENB}
N 1400 -10 1400 0 {lab=EN}
N 1400 0 1400 10 {lab=EN}
N 1400 0 1480 0 {lab=EN}
C {devices/iopin.sym} -700 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 260 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -700 0 0 1 {name=p3 lab=IB}
C {devices/iopin.sym} -260 140 0 1 {name=p4 lab=FB}
C {devices/iopin.sym} 120 140 0 0 {name=p5 lab=VREF}
C {devices/iopin.sym} 1480 0 0 0 {name=p6 lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} -560 60 0 0 {name=M1 L=2 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -540 60 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -540 90 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -440 60 0 0 {name=M2 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -420 60 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} -420 90 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -440 -120 0 0 {name=M3 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -420 -120 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} -420 -150 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} -360 -60 0 1 {name=l9 lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} -160 -20 0 0 {name=M4 L=16 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 -20 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -140 -50 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 20 -20 0 1 {name=M5 L=16 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -20 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l13 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -160 140 0 0 {name=M6 L=4 W=2 nf=4 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 140 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 20 140 0 1 {name=M7 L=4 W=2 nf=4 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 140 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -60 260 0 0 {name=M8 L=2 W=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 260 0 0 {name=l16 lab=IB}
C {devices/lab_pin.sym} -40 260 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} -40 290 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -40 200 0 1 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} -100 60 0 1 {name=l20 lab=OUT1}
C {devices/lab_pin.sym} 40 60 0 1 {name=l21 lab=DB}
C {sky130_fd_pr/pfet_01v8.sym} 240 -160 0 0 {name=M9 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l22 lab=PB}
C {devices/lab_pin.sym} 260 -160 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 260 -190 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 260 -120 0 1 {name=l25 lab=HI1}
C {sky130_fd_pr/pfet_01v8.sym} 240 -80 0 0 {name=M10 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l26 lab=PB}
C {devices/lab_pin.sym} 260 -80 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 260 -40 0 1 {name=l28 lab=HI2}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 0 {name=l29 lab=ENB}
C {devices/lab_pin.sym} 260 0 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 260 30 0 1 {name=l31 lab=OUT1}
C {sky130_fd_pr/pfet_01v8.sym} 460 -160 0 0 {name=M12 L=4 W=1 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -160 0 0 {name=l32 lab=PB}
C {devices/lab_pin.sym} 480 -160 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 480 -190 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 480 -100 0 1 {name=l35 lab=T2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -40 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l36 lab=OUT1}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l37 lab=T2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -40 0 1 {name=M14 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -40 0 1 {name=l38 lab=DB}
C {devices/lab_pin.sym} 540 -40 0 0 {name=l39 lab=T2}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=M15 L=1 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 80 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 420 110 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 420 20 0 1 {name=l42 lab=XA}
C {sky130_fd_pr/nfet_01v8.sym} 560 80 0 1 {name=M16 L=1 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 80 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 540 110 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 540 20 0 0 {name=l45 lab=XB}
C {sky130_fd_pr/pfet_01v8.sym} 680 -40 0 0 {name=M17 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -40 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 120 0 0 {name=M18 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 120 0 0 {name=l48 lab=XA}
C {devices/lab_pin.sym} 700 120 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 700 150 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 700 20 0 1 {name=l51 lab=PA}
C {sky130_fd_pr/pfet_01v8.sym} 800 -40 0 0 {name=M19 L=1 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -40 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l53 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=M20 L=1 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 120 0 0 {name=l54 lab=XB}
C {devices/lab_pin.sym} 820 120 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 820 150 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 900 40 0 1 {name=l57 lab=OUT2}
C {devices/lab_pin.sym} 960 0 0 0 {name=l58 lab=OUT2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -120 0 0 {name=M21 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -120 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1060 -150 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -40 0 0 {name=M22 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -40 0 1 {name=l61 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -50 0 0 {name=M23 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -50 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1160 -20 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1110 -80 0 1 {name=l64 lab=P1}
C {sky130_fd_pr/nfet_01v8.sym} 1040 40 0 0 {name=M24 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 40 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 120 0 0 {name=M25 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1060 150 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 110 0 0 {name=M26 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 110 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1160 140 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1130 80 0 1 {name=l70 lab=N1}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l71 lab=S}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -40 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -40 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 1280 -70 0 1 {name=l73 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 40 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 40 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1280 70 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l76 lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -40 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -40 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1400 -70 0 1 {name=l78 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 40 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 40 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l80 lab=VSS}
C {devices/parax_cap.sym} -640 360 0 0 {name=Cw1 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -640 350 0 0 {name=l81 lab=IB}
C {devices/parax_cap.sym} -560 360 0 0 {name=Cw2 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -560 350 0 0 {name=l82 lab=PB}
C {devices/parax_cap.sym} -480 360 0 0 {name=Cw3 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -480 350 0 0 {name=l83 lab=FB}
C {devices/parax_cap.sym} -400 360 0 0 {name=Cw4 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -400 350 0 0 {name=l84 lab=VREF}
C {devices/parax_cap.sym} -320 360 0 0 {name=Cw5 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -320 350 0 0 {name=l85 lab=TAIL}
C {devices/parax_cap.sym} -240 360 0 0 {name=Cw6 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -240 350 0 0 {name=l86 lab=OUT1}
C {devices/parax_cap.sym} -160 360 0 0 {name=Cw7 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -160 350 0 0 {name=l87 lab=DB}
C {devices/parax_cap.sym} -80 360 0 0 {name=Cw8 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} -80 350 0 0 {name=l88 lab=HI2}
C {devices/parax_cap.sym} 0 360 0 0 {name=Cw9 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 0 350 0 0 {name=l89 lab=T2}
C {devices/parax_cap.sym} 80 360 0 0 {name=Cw10 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 80 350 0 0 {name=l90 lab=XA}
C {devices/parax_cap.sym} 160 360 0 0 {name=Cw11 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 160 350 0 0 {name=l91 lab=XB}
C {devices/parax_cap.sym} 240 360 0 0 {name=Cw12 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 240 350 0 0 {name=l92 lab=PA}
C {devices/parax_cap.sym} 320 360 0 0 {name=Cw13 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 320 350 0 0 {name=l93 lab=OUT2}
C {devices/parax_cap.sym} 400 360 0 0 {name=Cw14 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 400 350 0 0 {name=l94 lab=S}
C {devices/parax_cap.sym} 480 360 0 0 {name=Cw15 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 480 350 0 0 {name=l95 lab=ENB}
C {devices/parax_cap.sym} 560 360 0 0 {name=Cw16 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 560 350 0 0 {name=l96 lab=EN}
