CALB load step from 5 to 100 uA in 1 us at 100 mV input
.param vin=0.1 iload=5u istep=100u tstep=0.5m
.include spice/calb_boost.spice
.include benches/board.spice
.ic v(vout)=1.15 v(vesr)=0

.control
save v(vout) xdut.en
tran 1u 2.6m
meas tran vout_min min v(vout)

* regulation at 100 uA, from 0.5 ms after the step to the end
meas tran valley_after min v(vout) from=1m to=2.6m
echo "vout_min = $&vout_min"
echo "valley_after = $&valley_after"
.endc
.end
