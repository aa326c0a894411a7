v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2.5 Mohm a side keeps the divider at 0.24 uA} 60 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} -300 -150 0 0 {name=p2 lab=FB}
C {devices/iopin.sym} -300 -100 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -100 0 0 {name=R1 W=0.35 L=430 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l1 lab=VOUT}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l2 lab=FB}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 100 0 0 {name=R2 W=0.35 L=430 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l4 lab=FB}
C {devices/lab_pin.sym} 0 130 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=VSS}
C {devices/parax_cap.sym} 200 0 0 0 {name=C1 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 200 -10 0 0 {name=l7 lab=FB}
