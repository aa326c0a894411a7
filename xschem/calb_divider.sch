v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback divider} -40 -240 0 0 0.3 0.3 {}
T {2.46 Mohm a side, 0.24 uA at 1.2 V} 30 -120 0 0 0.2 0.2 {}
T {matched to R1, ratio 1/2} 30 40 0 0 0.2 0.2 {}
T {1.5 pF, zero at 42 kHz,} 140 -120 0 0 0.2 0.2 {}
T {shunts the comparator's kickback} 140 -100 0 0 0.2 0.2 {}
T {wire load} 200 10 0 0 0.2 0.2 {}
N -200 -160 0 -160 {lab=VOUT}
N 0 -160 120 -160 {lab=VOUT}
N 0 -160 0 -130 {lab=VOUT}
N 120 -160 120 -130 {lab=VOUT}
N 0 -70 0 -20 {lab=FB}
N 0 -20 0 30 {lab=FB}
N 120 -70 120 -20 {lab=FB}
N 0 -20 120 -20 {lab=FB}
N 120 -20 180 -20 {lab=FB}
N 180 -20 320 -20 {lab=FB}
N 0 90 0 140 {lab=VSS}
N -200 140 0 140 {lab=VSS}
C {devices/iopin.sym} -200 -160 0 1 {name=p1 lab=VOUT}
C {devices/iopin.sym} 320 -20 0 0 {name=p2 lab=FB}
C {devices/iopin.sym} -200 140 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -100 0 0 {name=R1 W=0.35 L=430 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 60 0 0 {name=R2 W=0.35 L=430 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -100 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/parax_cap.sym} 180 -10 0 0 {name=Cw1 gnd=VSS value=5f m=1}
