CALB load step from 5 to 100 uA in 1 us at 100 mV input
.param vin=0.1 iload=5u istep=100u tstep=0.4m tstop=2.5m
.include spice/calb_boost.spice
.include benches/board.spice
.include benches/converter_run.spice
* the edge control of the current-limit bench: with the clocks of benches/steps.spice alone, the run at
* ss_hot stopped switching after 19 pulses, as the 50 mV runs do (doc/failures.md)
.include benches/edges.spice
* with it the operating point keeps the direct attempt, which needs a start for the floating nodes of
* calb_bias's settle timer at ff_cold (doc/failures.md)
.nodeset v(xdut.xbias.d)=0 v(xdut.xbias.db)=0 v(xdut.xbias.dp1)=0 v(xdut.xbias.dp2)=0 v(xdut.xbias.dp3)=0 v(xdut.xbias.ns)=0
.ic v(vout)=1.15 v(vesr)=0
.end
