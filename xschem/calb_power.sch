v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=LX}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} -400 -920 0 0 {name=p3 lab=VIN}
C {devices/iopin.sym} -400 -880 0 0 {name=p4 lab=PGND}
C {devices/iopin.sym} -400 -840 0 0 {name=p5 lab=NG}
C {devices/iopin.sym} -400 -800 0 0 {name=p6 lab=PG}
C {devices/iopin.sym} -400 -760 0 0 {name=p7 lab=DG}
C {devices/iopin.sym} -400 -720 0 0 {name=p8 lab=CS}
C {devices/iopin.sym} -400 -680 0 0 {name=p9 lab=CSN}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=0.15 W=3000 nf=600 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 lab=LX}
C {devices/lab_pin.sym} 20 330 0 0 {name=l2 lab=CSN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l3 lab=NG}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 lab=PGND}
T {W=3000 in 5 um fingers for 0.3 ohm, 7.2 pC} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=M2 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 270 0 0 {name=l5 lab=LX}
C {devices/lab_pin.sym} 340 330 0 0 {name=l6 lab=CS}
C {devices/lab_pin.sym} 300 300 0 0 {name=l7 lab=NG}
C {devices/lab_pin.sym} 340 300 0 0 {name=l8 lab=PGND}
T {sense finger, 1/100 of M1} 360 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 300 0 0 {name=R1 W=5.73 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 270 0 0 {name=l9 lab=CS}
C {devices/lab_pin.sym} 640 330 0 0 {name=l10 lab=CSN}
C {devices/lab_pin.sym} 620 300 0 0 {name=l11 lab=PGND}
T {about 186 ohm for 10 mV at 39 mA} 680 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 300 0 0 {name=M3 L=0.15 W=5200 nf=1040 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 0 {name=l12 lab=VOUT}
C {devices/lab_pin.sym} 980 330 0 0 {name=l13 lab=LX}
C {devices/lab_pin.sym} 940 300 0 0 {name=l14 lab=PG}
C {devices/lab_pin.sym} 980 300 0 0 {name=l15 lab=VOUT}
T {W=5200 for 1.4 ohm at -1.2 V, 4.5 pC} 1000 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 300 0 0 {name=M4 L=0.5 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l16 lab=LX}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l17 lab=VIN}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l18 lab=DG}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l19 lab=PGND}
T {about 2 kohm anti-ring switch} 1320 230 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 320 -300 0 0 {name=Cw1 gnd=PGND value=200f m=1}
C {devices/lab_pin.sym} 320 -310 0 0 {name=l20 lab=LX}
C {devices/parax_cap.sym} 640 -300 0 0 {name=Cw2 gnd=PGND value=100f m=1}
C {devices/lab_pin.sym} 640 -310 0 0 {name=l21 lab=VOUT}
C {devices/parax_cap.sym} 960 -300 0 0 {name=Cw3 gnd=PGND value=20f m=1}
C {devices/lab_pin.sym} 960 -310 0 0 {name=l22 lab=VIN}
C {devices/parax_cap.sym} 1280 -300 0 0 {name=Cw4 gnd=PGND value=100f m=1}
C {devices/lab_pin.sym} 1280 -310 0 0 {name=l23 lab=NG}
C {devices/parax_cap.sym} 1600 -300 0 0 {name=Cw5 gnd=PGND value=100f m=1}
C {devices/lab_pin.sym} 1600 -310 0 0 {name=l24 lab=PG}
C {devices/parax_cap.sym} 1920 -300 0 0 {name=Cw6 gnd=PGND value=5f m=1}
C {devices/lab_pin.sym} 1920 -310 0 0 {name=l25 lab=DG}
C {devices/parax_cap.sym} 2240 -300 0 0 {name=Cw7 gnd=PGND value=10f m=1}
C {devices/lab_pin.sym} 2240 -310 0 0 {name=l26 lab=CS}
C {devices/parax_cap.sym} 2560 -300 0 0 {name=Cw8 gnd=PGND value=50f m=1}
C {devices/lab_pin.sym} 2560 -310 0 0 {name=l27 lab=CSN}
