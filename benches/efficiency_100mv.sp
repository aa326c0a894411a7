CALB efficiency and valley at 100 mV input and 50 uA load
.param vin=0.1 iload=50u istep=50u tstep=1 tstop=6m
.include spice/calb_boost.spice
.include benches/board.spice
.include benches/converter_run.spice
.include benches/guard.spice
.ic v(vout)=1.15 v(vesr)=0
.end
