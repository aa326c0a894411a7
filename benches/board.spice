* board around calb_boost: rail, generator, inductor, capacitors, reference

* keep-alive rail through 1 ohm, ramped from 0 V
vrail rail 0 pwl(0 0 10u {vdd})
rrail rail vdd 1
crail vdd 0 100n

* generator of open-circuit voltage vin behind 1 ohm
vgen gen 0 {vin}
rgen gen vin 1
cin vin 0 10u

* 22 uH with its dcr and winding capacitance
l1 vin lxl 22u
rdcr lxl lx 0.5
cwind vin lx 2p

* output capacitor and load
cout vout vesr 4.7u
resr vesr 0 20m
iload vout 0 pwl(0 {iload} {tstep} {iload} {tstep + 1u} {istep})

* bench reference through 10 kohm
vref refs 0 0.6
rref refs vref 10k

xdut vdd 0 0 vin vout lx vref calb_boost
