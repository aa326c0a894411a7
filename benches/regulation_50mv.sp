CALB valley and efficiency at 50 mV input and 20 uA load
.param vin=0.05 iload=20u istep=20u tstep=1
.include spice/calb_boost.spice
.include benches/board.spice
.ic v(vout)=1.15 v(vesr)=0

.control
save v(vout) v(vesr) v(vdd) v(vin) i(vrail) i(vgen) xdut.en xdut.bias_ok
tran 1u 9m
let load = 20u
.endc
.include benches/cycle.spice
.end
