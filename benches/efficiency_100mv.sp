CALB efficiency and valley at 100 mV input and 50 uA load
.param vin=0.1 iload=50u istep=50u tstep=1
.include spice/calb_boost.spice
.include benches/board.spice
.ic v(vout)=1.15 v(vesr)=0

.control
save v(vout) v(vesr) v(vdd) v(vin) i(vrail) i(vgen) xdut.en xdut.bias_ok
tran 1u 5.5m
let load = 50u
.endc
.include benches/cycle.spice
.end
