v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 980 -120 0 0 {name=p1 lab=LX}
C {devices/iopin.sym} 980 -80 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} 980 -40 0 0 {name=p3 lab=VIN}
C {devices/iopin.sym} -560 0 0 0 {name=p4 lab=PGND}
C {devices/iopin.sym} -560 -120 0 0 {name=p5 lab=NG}
C {devices/iopin.sym} -560 -80 0 0 {name=p6 lab=PG}
C {devices/iopin.sym} -560 -40 0 0 {name=p7 lab=DG}
C {devices/iopin.sym} 980 0 0 0 {name=p8 lab=CS}
C {devices/iopin.sym} 980 40 0 0 {name=p9 lab=CSN}
T {low-side switch and sense} -260 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 0 0 1 {name=M2 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
T {1/100 of M1, same finger} -360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=3000 nf=600 mult=1 model=nfet_01v8 spiceprefix=X}
T {5 um fingers, 0.3 ohm, 7.2 pC} 40 40 0 0 0.2 0.2 {}
N -180 -30 -180 -80 {lab=LX}
N -180 -80 20 -80 {lab=LX}
N 20 -80 20 -30 {lab=LX}
C {devices/lab_pin.sym} -80 -80 3 0 {name=l1 lab=LX}
N -140 0 -20 0 {lab=NG}
C {devices/lab_pin.sym} -80 0 1 0 {name=l2 lab=NG}
C {devices/lab_pin.sym} -180 0 2 0 {name=l3 lab=PGND}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=PGND}
C {sky130_fd_pr/res_high_po.sym} -80 120 0 0 {name=R1 W=5.73 L=2.0 model=res_high_po spiceprefix=X mult=1}
T {177 ohm, 10 mV at 39 mA} -40 110 0 0 0.2 0.2 {}
N -180 30 -180 60 {lab=CS}
N -180 60 -80 60 {lab=CS}
N -80 60 -80 90 {lab=CS}
C {devices/lab_pin.sym} -180 60 0 0 {name=l5 lab=CS}
N 20 30 20 180 {lab=CSN}
N 20 180 -80 180 {lab=CSN}
N -80 180 -80 150 {lab=CSN}
C {devices/lab_pin.sym} 20 180 2 0 {name=l6 lab=CSN}
C {devices/lab_pin.sym} -100 120 0 0 {name=l7 lab=PGND}
T {synchronous switch} 340 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 L=0.25 W=10400 nf=1600 mult=1 model=pfet_01v8 spiceprefix=X}
T {L=0.25 for leakage, 1.34 ohm, 14.8 pC} 440 40 0 0 0.2 0.2 {}
N 420 -30 420 -80 {lab=VOUT}
N 420 -30 480 -30 {lab=VOUT}
N 480 -30 480 0 {lab=VOUT}
N 480 0 420 0 {lab=VOUT}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l8 lab=VOUT}
N 380 0 340 0 {lab=PG}
C {devices/lab_pin.sym} 340 0 0 0 {name=l9 lab=PG}
N 420 30 420 80 {lab=LX}
C {devices/lab_pin.sym} 420 80 0 0 {name=l10 lab=LX}
T {anti-ring switch} 640 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M4 L=0.5 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {about 2 kohm in idle} 740 40 0 0 0.2 0.2 {}
N 720 -30 720 -80 {lab=LX}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l11 lab=LX}
N 680 0 640 0 {lab=DG}
C {devices/lab_pin.sym} 640 0 0 0 {name=l12 lab=DG}
N 720 30 720 80 {lab=VIN}
C {devices/lab_pin.sym} 720 80 0 0 {name=l13 lab=VIN}
C {devices/lab_pin.sym} 720 0 2 0 {name=l14 lab=PGND}
T {wire loads} -260 280 0 0 0.3 0.3 {}
C {devices/parax_cap.sym} -240 360 0 0 {name=Cw1 gnd=PGND value=200f m=1}
C {devices/lab_pin.sym} -240 350 0 0 {name=l15 lab=LX}
C {devices/parax_cap.sym} -120 360 0 0 {name=Cw2 gnd=PGND value=100f m=1}
C {devices/lab_pin.sym} -120 350 0 0 {name=l16 lab=VOUT}
C {devices/parax_cap.sym} 0 360 0 0 {name=Cw3 gnd=PGND value=20f m=1}
C {devices/lab_pin.sym} 0 350 0 0 {name=l17 lab=VIN}
C {devices/parax_cap.sym} 120 360 0 0 {name=Cw4 gnd=PGND value=100f m=1}
C {devices/lab_pin.sym} 120 350 0 0 {name=l18 lab=NG}
C {devices/parax_cap.sym} 240 360 0 0 {name=Cw5 gnd=PGND value=200f m=1}
C {devices/lab_pin.sym} 240 350 0 0 {name=l19 lab=PG}
C {devices/parax_cap.sym} 360 360 0 0 {name=Cw6 gnd=PGND value=5f m=1}
C {devices/lab_pin.sym} 360 350 0 0 {name=l20 lab=DG}
C {devices/parax_cap.sym} 480 360 0 0 {name=Cw7 gnd=PGND value=10f m=1}
C {devices/lab_pin.sym} 480 350 0 0 {name=l21 lab=CS}
C {devices/parax_cap.sym} 600 360 0 0 {name=Cw8 gnd=PGND value=50f m=1}
C {devices/lab_pin.sym} 600 350 0 0 {name=l22 lab=CSN}
