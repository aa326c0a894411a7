CALB load step from 5 to 100 uA in 1 us at 100 mV input
.param vin=0.1 iload=5u istep=100u tstep=0.4m tstop=2.5m
.include spice/calb_boost.spice
.include benches/board.spice
.include benches/converter_run.spice
.include benches/guard.spice
.ic v(vout)=1.15 v(vesr)=0
.end
