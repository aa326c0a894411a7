v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -1000 -800 0 0 0.3 0.3 {}
T {start-up} -760 -800 0 0 0.3 0.3 {}
T {enable} -220 -800 0 0 0.3 0.3 {}
T {reference and decision mirrors} 0 -800 0 0 0.3 0.3 {}
T {first stage load} 580 -800 0 0 0.3 0.3 {}
T {second stage} 960 -800 0 0 0.3 0.3 {}
T {output} 1380 -800 0 0 0.3 0.3 {}
T {reference} 0 600 0 0 0.3 0.3 {}
T {input and cascode} 300 600 0 0 0.3 0.3 {}
T {hold} 1300 400 0 0 0.3 0.3 {}
T {wire loads} -1000 720 0 0 0.3 0.3 {}
T {L=8 bias mirror} -1000 -150 0 0 0.2 0.2 {}
T {100 nA into pfet bias} -880 -150 0 0 0.2 0.2 {}
T {pfet unit W=2 L=8 for ratio accuracy} -1000 -760 0 0 0.2 0.2 {}
T {about 50 nA start-up detector} -760 -740 0 0 0.2 0.2 {}
T {unit at 50 nA releases below the final G} -760 -250 0 0 0.2 0.2 {}
T {charges G after the rail ramp} -640 -370 0 0 0.2 0.2 {}
T {unit detects PB settled} -500 -720 0 0 0.2 0.2 {}
T {about 50 nA} -440 -250 0 0 0.2 0.2 {}
T {lvt pulls PB below 0.7 V once IB flows} -420 -500 0 0 0.2 0.2 {}
T {about 6 uA, none without IB} -320 -230 0 0 0.2 0.2 {}
T {enable inverter} -220 -300 0 0 0.2 0.2 {}
T {100 nA reference branch} -40 -740 0 0 0.2 0.2 {}
T {reference units, drain switched} 60 -720 0 0 0.2 0.2 {}
T {reference units, source switched} 180 -700 0 0 0.2 0.2 {}
T {decision units, drain switched} 300 -740 0 0 0.2 0.2 {}
T {decision units, source switched} 420 -720 0 0 0.2 0.2 {}
T {L=0.5 for low leakage when hot} 540 -700 0 0 0.2 0.2 {}
T {keeps SWS near VDD between phases to soften the PB step} 580 -760 0 0 0.2 0.2 {}
T {13 source switched against 21 drain switched units, so the enable edge leaves PB in place} 180 -680 0 0 0.2 0.2 {}
T {300 nA VM load} 800 -720 0 0 0.2 0.2 {}
T {1 uA tail, short to keep its gate charge off PB} 1000 -740 0 0 0.2 0.2 {}
T {200 nA load, no current while O3 is held high} 1360 -740 0 0 0.2 0.2 {}
T {holds O3 high when off} 1480 -700 0 0 0.2 0.2 {}
T {cascode bias at 1.6 uA} 140 -170 0 0 0.2 0.2 {}
T {nfet unit W=4 L=4} -20 70 0 0 0.2 0.2 {}
T {15 more units while on} 260 20 0 0 0.2 0.2 {}
T {small switch injects little charge} 280 -110 0 0 0.2 0.2 {}
T {unit of the bias core resistor} -40 300 0 0 0.2 0.2 {}
T {15 more units while on} 260 280 0 0 0.2 0.2 {}
T {W=20 keeps the drop under 0.1 mV} 300 400 0 0 0.2 0.2 {}
T {copy of M32} 380 30 0 0 0.2 0.2 {}
T {16 units against 16} 380 150 0 0 0.2 0.2 {}
T {sets stage gain near 15} 740 -130 0 0 0.2 0.2 {}
T {VM level} 880 90 0 0 0.2 0.2 {}
T {lvt pair for headroom at 1.62 V} 900 -440 0 0 0.2 0.2 {}
T {mirror load} 900 -30 0 0 0.2 0.2 {}
T {holds ILIM low when off and while VM settles} 1280 -50 0 0 0.2 0.2 {}
T {releases OUT2 30 to 50 ns after CLC_ON} 1280 90 0 0 0.2 0.2 {}
T {slow pull-down from IB} 1280 330 0 0 0.2 0.2 {}
T {copy of M23 trips at balance} 1440 -120 0 0 0.2 0.2 {}
T {output inverter} 1700 -170 0 0 0.2 0.2 {}
N -1040 -260 -980 -260 {lab=IB}
N -980 -260 -940 -260 {lab=IB}
N -940 -260 -940 -230 {lab=IB}
N -980 -260 -980 -200 {lab=IB}
N -980 -200 -980 -120 {lab=IB}
N -980 -120 -860 -120 {lab=IB}
N -860 -120 -860 -200 {lab=IB}
N -860 -120 -500 -120 {lab=IB}
N -500 -120 -500 -300 {lab=IB}
N -500 -300 -480 -300 {lab=IB}
N -500 -120 -380 -120 {lab=IB}
N -380 -120 -380 -300 {lab=IB}
N -380 -300 -360 -300 {lab=IB}
N -980 -120 -980 620 {lab=IB}
N -980 620 1180 620 {lab=IB}
N 1180 620 1180 340 {lab=IB}
N 1180 340 1220 340 {lab=IB}
N -820 -230 -820 -480 {lab=PB}
N -820 -480 -820 -510 {lab=PB}
N -860 -540 -860 -480 {lab=PB}
N -860 -480 -820 -480 {lab=PB}
N -860 -540 -860 -640 {lab=PB}
N -860 -640 -740 -640 {lab=PB}
N -740 -640 -480 -640 {lab=PB}
N -480 -640 -320 -640 {lab=PB}
N -320 -640 -20 -640 {lab=PB}
N -20 -640 80 -640 {lab=PB}
N 80 -640 200 -640 {lab=PB}
N 200 -640 320 -640 {lab=PB}
N 320 -640 440 -640 {lab=PB}
N 440 -640 700 -640 {lab=PB}
N 700 -640 820 -640 {lab=PB}
N 820 -640 1020 -640 {lab=PB}
N 1020 -640 1380 -640 {lab=PB}
N -740 -540 -740 -640 {lab=PB}
N -480 -540 -480 -640 {lab=PB}
N -320 -450 -320 -640 {lab=PB}
N -20 -540 -20 -640 {lab=PB}
N 80 -540 80 -640 {lab=PB}
N 200 -540 200 -640 {lab=PB}
N 320 -540 320 -640 {lab=PB}
N 440 -540 440 -640 {lab=PB}
N 700 -540 700 -640 {lab=PB}
N 820 -540 820 -640 {lab=PB}
N 1020 -540 1020 -640 {lab=PB}
N 1380 -540 1380 -640 {lab=PB}
N -700 -510 -700 -400 {lab=K}
N -700 -400 -700 -330 {lab=K}
N -700 -400 -620 -400 {lab=K}
N -620 -400 -620 -300 {lab=K}
N -620 -300 -600 -300 {lab=K}
N -740 -300 -760 -300 {lab=G}
N -760 -300 -760 -40 {lab=G}
N -760 -40 -560 -40 {lab=G}
N -560 -270 -560 -40 {lab=G}
N -560 -40 40 -40 {lab=G}
N 40 -40 80 -40 {lab=G}
N 80 -40 120 -40 {lab=G}
N 80 -40 80 40 {lab=G}
N 120 -90 120 -40 {lab=G}
N 120 -40 120 10 {lab=G}
N 120 -40 160 -40 {lab=G}
N 160 -40 200 -40 {lab=G}
N 200 -40 200 40 {lab=G}
N 200 40 200 100 {lab=G}
N 200 100 320 100 {lab=G}
N 320 100 320 160 {lab=G}
N 160 -40 160 -140 {lab=G}
N 160 -140 240 -140 {lab=G}
N 240 -140 240 -110 {lab=G}
N -440 -510 -440 -420 {lab=J}
N -440 -420 -440 -330 {lab=J}
N -440 -420 -360 -420 {lab=J}
N -320 -390 -320 -360 {lab=PD}
N -320 -360 -320 -330 {lab=PD}
N -180 -540 -180 -360 {lab=CLC_ON}
N -180 -360 -180 520 {lab=CLC_ON}
N -240 520 -180 520 {lab=CLC_ON}
N -180 520 280 520 {lab=CLC_ON}
N 280 520 1200 520 {lab=CLC_ON}
N 1200 520 1500 520 {lab=CLC_ON}
N 280 -80 280 400 {lab=CLC_ON}
N 280 400 280 520 {lab=CLC_ON}
N 1220 100 1200 100 {lab=CLC_ON}
N 1200 100 1200 220 {lab=CLC_ON}
N 1200 220 1220 220 {lab=CLC_ON}
N 1200 220 1200 520 {lab=CLC_ON}
N 1500 -540 1500 520 {lab=CLC_ON}
N -140 -510 -140 -470 {lab=ONB}
N -140 -470 -140 -390 {lab=ONB}
N -140 -470 -40 -470 {lab=ONB}
N -40 -470 80 -470 {lab=ONB}
N 80 -470 80 -420 {lab=ONB}
N 80 -470 320 -470 {lab=ONB}
N 320 -470 320 -420 {lab=ONB}
N 320 -470 560 -470 {lab=ONB}
N 560 -470 560 -540 {lab=ONB}
N 120 -510 120 -480 {lab=SWR}
N 120 -480 120 -450 {lab=SWR}
N 360 -510 360 -480 {lab=SWA}
N 360 -480 360 -450 {lab=SWA}
N 20 -510 20 -300 {lab=GC}
N 20 -300 120 -300 {lab=GC}
N 120 -390 120 -300 {lab=GC}
N 120 -300 120 -180 {lab=GC}
N 120 -300 180 -300 {lab=GC}
N 180 -300 240 -300 {lab=GC}
N 240 -510 240 -300 {lab=GC}
N 240 -300 300 -300 {lab=GC}
N 300 -300 300 40 {lab=GC}
N 300 40 320 40 {lab=GC}
N 80 -120 80 -180 {lab=GC}
N 80 -180 120 -180 {lab=GC}
N 120 -180 120 -150 {lab=GC}
N 240 -50 240 -20 {lab=GX}
N 240 -20 240 10 {lab=GX}
N 120 70 120 220 {lab=CSREF}
N 120 220 120 250 {lab=CSREF}
N 120 220 180 220 {lab=CSREF}
N 180 220 240 220 {lab=CSREF}
N 240 70 240 220 {lab=CSREF}
N 240 220 240 250 {lab=CSREF}
N 240 310 240 340 {lab=RX}
N 240 340 240 370 {lab=RX}
N -240 460 120 460 {lab=CSN}
N 120 310 120 460 {lab=CSN}
N 120 460 240 460 {lab=CSN}
N 240 460 240 430 {lab=CSN}
N -240 560 360 560 {lab=CS}
N 360 560 360 190 {lab=CS}
N 360 70 360 100 {lab=X}
N 360 100 360 130 {lab=X}
N 240 -570 240 -600 {lab=SWS}
N 480 -570 480 -600 {lab=SWS}
N 860 -570 860 -600 {lab=SWS}
N 1060 -570 1060 -600 {lab=SWS}
N 240 -600 480 -600 {lab=SWS}
N 480 -600 560 -600 {lab=SWS}
N 560 -600 660 -600 {lab=SWS}
N 660 -600 860 -600 {lab=SWS}
N 860 -600 1060 -600 {lab=SWS}
N 600 -510 600 -490 {lab=SWS}
N 600 -490 660 -490 {lab=SWS}
N 660 -490 740 -490 {lab=SWS}
N 740 -510 740 -490 {lab=SWS}
N 660 -490 660 -600 {lab=SWS}
N 360 -390 360 -200 {lab=DEC}
N 360 -200 360 10 {lab=DEC}
N 360 -200 420 -200 {lab=DEC}
N 420 -200 480 -200 {lab=DEC}
N 480 -510 480 -200 {lab=DEC}
N 480 -200 720 -200 {lab=DEC}
N 720 -200 720 -150 {lab=DEC}
N 720 -200 900 -200 {lab=DEC}
N 900 -200 900 -300 {lab=DEC}
N 900 -300 940 -300 {lab=DEC}
N 720 -90 720 20 {lab=VM}
N 720 20 760 20 {lab=VM}
N 760 20 820 20 {lab=VM}
N 820 20 860 20 {lab=VM}
N 820 20 820 100 {lab=VM}
N 860 -510 860 -240 {lab=VM}
N 860 -240 860 20 {lab=VM}
N 860 20 860 70 {lab=VM}
N 860 -240 1100 -240 {lab=VM}
N 1100 -240 1100 -300 {lab=VM}
N 1060 -510 1060 -420 {lab=T2}
N 1060 -420 1060 -360 {lab=T2}
N 980 -360 1060 -360 {lab=T2}
N 1060 -360 1140 -360 {lab=T2}
N 980 -360 980 -330 {lab=T2}
N 1140 -360 1140 -330 {lab=T2}
N 980 -270 980 -160 {lab=A2}
N 980 -160 980 -130 {lab=A2}
N 940 -100 940 -160 {lab=A2}
N 940 -160 980 -160 {lab=A2}
N 980 -160 1040 -160 {lab=A2}
N 1040 -160 1100 -160 {lab=A2}
N 1100 -160 1100 -100 {lab=A2}
N 1140 -270 1140 -200 {lab=OUT2}
N 1140 -200 1140 -130 {lab=OUT2}
N 1140 -200 1200 -200 {lab=OUT2}
N 1200 -200 1260 -200 {lab=OUT2}
N 1260 -200 1260 -130 {lab=OUT2}
N 1260 -200 1360 -200 {lab=OUT2}
N 1360 -200 1360 -100 {lab=OUT2}
N 1360 -100 1380 -100 {lab=OUT2}
N 1260 130 1260 160 {lab=HOLD}
N 1260 160 1260 190 {lab=HOLD}
N 1260 160 1300 160 {lab=HOLD}
N 1300 160 1300 80 {lab=HOLD}
N 1300 80 1300 0 {lab=HOLD}
N 1300 0 1180 0 {lab=HOLD}
N 1180 0 1180 -100 {lab=HOLD}
N 1180 -100 1220 -100 {lab=HOLD}
N 1260 250 1260 280 {lab=HS}
N 1260 280 1260 310 {lab=HS}
N 1420 -510 1420 -300 {lab=O3}
N 1420 -300 1420 -130 {lab=O3}
N 1420 -300 1480 -300 {lab=O3}
N 1480 -300 1540 -300 {lab=O3}
N 1540 -510 1540 -300 {lab=O3}
N 1540 -300 1600 -300 {lab=O3}
N 1600 -300 1640 -300 {lab=O3}
N 1600 -300 1600 -160 {lab=O3}
N 1600 -160 1640 -160 {lab=O3}
N 1680 -270 1680 -230 {lab=ILIM}
N 1680 -230 1680 -190 {lab=ILIM}
N 1680 -230 1780 -230 {lab=ILIM}
C {devices/iopin.sym} -1040 -700 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1040 -660 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -1040 -260 0 1 {name=p3 lab=IB}
C {devices/iopin.sym} -240 560 0 1 {name=p4 lab=CS}
C {devices/iopin.sym} -240 460 0 1 {name=p5 lab=CSN}
C {devices/iopin.sym} -240 520 0 1 {name=p6 lab=CLC_ON}
C {devices/iopin.sym} 1780 -230 0 0 {name=p7 lab=ILIM}
C {sky130_fd_pr/nfet_01v8.sym} -960 -200 0 0 {name=M1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -940 -170 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} -940 -200 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -840 -200 0 0 {name=M2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -820 -170 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -820 -200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -840 -540 0 0 {name=M3 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -820 -570 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -820 -540 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -860 -640 0 0 {name=l7 lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -540 0 0 {name=M4 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 20 -540 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -120 0 0 {name=M32 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 40 -40 0 1 {name=l84 lab=G}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=M5 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 40 0 1 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 280 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 280 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 180 220 0 1 {name=l90 lab=CSREF}
C {sky130_fd_pr/nfet_01v8.sym} 220 40 0 0 {name=M25 L=4 W=4 nf=1 mult=15 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 40 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 240 -20 0 1 {name=l87 lab=GX}
C {sky130_fd_pr/nfet_01v8.sym} 260 -80 0 1 {name=M26 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -80 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 280 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=15}
C {devices/lab_pin.sym} 220 280 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 240 340 0 1 {name=l92 lab=RX}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 1 {name=M27 L=0.5 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 400 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 160 0 0 {name=M6 L=4 W=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 160 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 40 0 0 {name=M33 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 40 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 360 100 0 1 {name=l95 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} -720 -540 0 0 {name=M34 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -700 -570 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} -700 -540 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -720 -300 0 0 {name=M35 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -700 -270 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -700 -300 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -620 -400 0 1 {name=l12 lab=K}
C {sky130_fd_pr/nfet_01v8.sym} -580 -300 0 0 {name=M36 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -560 -330 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -560 -300 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -460 -540 0 0 {name=M37 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -440 -570 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} -440 -540 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -460 -300 0 0 {name=M38 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -440 -270 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} -440 -300 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -440 -420 0 0 {name=l19 lab=J}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -340 -420 0 0 {name=M39 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -320 -420 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -340 -300 0 0 {name=M40 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 -270 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} -320 -300 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -320 -360 0 1 {name=l23 lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -540 0 0 {name=M28 L=8 W=2 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 120 -540 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l33 lab=SWR}
C {sky130_fd_pr/pfet_01v8.sym} 100 -420 0 0 {name=M29 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 220 -540 0 0 {name=M30 L=8 W=2 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -540 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l36 lab=GC}
C {sky130_fd_pr/pfet_01v8.sym} 340 -540 0 0 {name=M7 L=8 W=2 nf=1 mult=11 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -570 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 360 -540 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 360 -480 0 1 {name=l39 lab=SWA}
C {sky130_fd_pr/pfet_01v8.sym} 340 -420 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -420 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 -540 0 0 {name=M15 L=8 W=2 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -540 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l42 lab=DEC}
C {sky130_fd_pr/pfet_01v8.sym} 580 -540 0 0 {name=M16 L=0.5 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -570 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 600 -540 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 560 -600 0 1 {name=l45 lab=SWS}
C {sky130_fd_pr/res_high_po.sym} 720 -120 0 0 {name=R2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 760 20 0 1 {name=l50 lab=VM}
C {sky130_fd_pr/pfet_01v8.sym} 840 -540 0 0 {name=M17 L=8 W=2 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -540 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 -540 0 0 {name=M44 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -570 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 740 -540 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=M18 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 130 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 860 100 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -540 0 0 {name=M19 L=2 W=2.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -540 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1060 -420 0 1 {name=l54 lab=T2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -300 0 0 {name=M20 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l55 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -300 0 0 {name=M21 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 -300 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 -100 0 0 {name=M22 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -70 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 980 -100 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1040 -160 0 1 {name=l59 lab=A2}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -100 0 0 {name=M23 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -70 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1140 -100 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1200 -200 0 1 {name=l62 lab=OUT2}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -100 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -70 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1260 -100 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1300 80 0 1 {name=l67 lab=HOLD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 220 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 220 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1260 280 0 1 {name=l69 lab=HS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 340 0 0 {name=M43 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1260 340 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -160 -360 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 -330 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -140 -360 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -40 -470 0 1 {name=l28 lab=ONB}
C {sky130_fd_pr/pfet_01v8.sym} -160 -540 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 -570 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} -140 -540 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M11 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -540 0 0 {name=M12 L=8 W=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 1420 -540 0 1 {name=l75 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -540 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -570 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 1540 -540 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1480 -300 0 1 {name=l78 lab=O3}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -160 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -130 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1680 -160 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -300 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -330 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1680 -300 0 1 {name=l80 lab=VDD}
C {devices/parax_cap.sym} -960 800 0 0 {name=Cw1 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -960 790 0 0 {name=l186 lab=IB}
C {devices/parax_cap.sym} -860 800 0 0 {name=Cw2 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} -860 790 0 0 {name=l187 lab=PB}
C {devices/parax_cap.sym} -760 800 0 0 {name=Cw3 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} -760 790 0 0 {name=l188 lab=G}
C {devices/parax_cap.sym} -660 800 0 0 {name=Cw4 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -660 790 0 0 {name=l189 lab=GC}
C {devices/parax_cap.sym} -560 800 0 0 {name=Cw5 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -560 790 0 0 {name=l190 lab=X}
C {devices/parax_cap.sym} -460 800 0 0 {name=Cw6 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -460 790 0 0 {name=l191 lab=GX}
C {devices/parax_cap.sym} -360 800 0 0 {name=Cw7 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} -360 790 0 0 {name=l192 lab=CSREF}
C {devices/parax_cap.sym} -260 800 0 0 {name=Cw8 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -260 790 0 0 {name=l193 lab=RX}
C {devices/parax_cap.sym} -160 800 0 0 {name=Cw9 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} -160 790 0 0 {name=l194 lab=CS}
C {devices/parax_cap.sym} -60 800 0 0 {name=Cw10 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -60 790 0 0 {name=l195 lab=CSN}
C {devices/parax_cap.sym} 40 800 0 0 {name=Cw11 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 40 790 0 0 {name=l196 lab=DEC}
C {devices/parax_cap.sym} 140 800 0 0 {name=Cw12 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 140 790 0 0 {name=l197 lab=SWS}
C {devices/parax_cap.sym} 240 800 0 0 {name=Cw13 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 240 790 0 0 {name=l198 lab=VM}
C {devices/parax_cap.sym} 340 800 0 0 {name=Cw14 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 340 790 0 0 {name=l199 lab=T2}
C {devices/parax_cap.sym} 440 800 0 0 {name=Cw15 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 440 790 0 0 {name=l200 lab=A2}
C {devices/parax_cap.sym} 540 800 0 0 {name=Cw16 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 540 790 0 0 {name=l201 lab=OUT2}
C {devices/parax_cap.sym} 640 800 0 0 {name=Cw17 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 640 790 0 0 {name=l202 lab=ONB}
C {devices/parax_cap.sym} 740 800 0 0 {name=Cw18 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 740 790 0 0 {name=l203 lab=CLC_ON}
C {devices/parax_cap.sym} 840 800 0 0 {name=Cw19 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 840 790 0 0 {name=l204 lab=O3}
C {devices/parax_cap.sym} 940 800 0 0 {name=Cw20 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 940 790 0 0 {name=l205 lab=ILIM}
C {devices/parax_cap.sym} 1040 800 0 0 {name=Cw21 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 1040 790 0 0 {name=l206 lab=K}
C {devices/parax_cap.sym} 1140 800 0 0 {name=Cw22 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 1140 790 0 0 {name=l207 lab=HOLD}
C {devices/parax_cap.sym} 1240 800 0 0 {name=Cw23 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1240 790 0 0 {name=l208 lab=HS}
C {devices/parax_cap.sym} 1340 800 0 0 {name=Cw24 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 1340 790 0 0 {name=l209 lab=J}
C {devices/parax_cap.sym} 1440 800 0 0 {name=Cw25 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1440 790 0 0 {name=l210 lab=PD}
C {devices/parax_cap.sym} 1540 800 0 0 {name=Cw26 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1540 790 0 0 {name=l211 lab=SWR}
C {devices/parax_cap.sym} 1640 800 0 0 {name=Cw27 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1640 790 0 0 {name=l212 lab=SWA}
