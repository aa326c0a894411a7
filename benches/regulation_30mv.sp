CALB valley at 30 mV input and 20 uA load
.param vin=0.03 iload=20u istep=20u tstep=1 tstop=30m
.include spice/calb_boost.spice
.include benches/board.spice
.include benches/converter_run.spice
.include benches/guard.spice
.ic v(vout)=1.15 v(vesr)=0
.end
