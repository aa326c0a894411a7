* board around calb_boost: rail, generator, inductor, capacitors, reference

.include benches/rail.spice

* generator of open-circuit voltage vin behind 1 ohm
vgen gen 0 {vin}
rgen gen vin 1
cin vin 0 10u

* 22 uH with its dcr and winding capacitance
l1 vin lxl 22u
rdcr lxl lx 0.5
cwind vin lx 2p

* output capacitor and load, the load through an ammeter
cout vout vesr 4.7u
resr vesr 0 20m
vload vout load 0
iload load 0 pwl(0 {iload} {tstep} {iload} {tstep + 1u} {istep})

* bench reference through 10 kohm
vref refs 0 0.6
rref refs vref 10k

xdut vdd 0 0 vin vout lx vref calb_boost
