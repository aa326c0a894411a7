CALB current-limit trip at 300 mV input and 20 uA load
.param vin=0.3 iload=20u istep=20u tstep=1
.include spice/calb_boost.spice
.include benches/board.spice
.include benches/solver.spice
.include benches/steps.spice
.include benches/edges.spice
.ic v(vout)=1.15 v(vesr)=0
* BIAS_OK rises 31 to 65 us after the rail ramp starts (bias_startup), so 110 us leaves at least
* ten pulses. Steps are held to 50 ns: after a 300 ns step in an on phase, the first 0.6 ns step at a
* breakpoint of benches/edges.spice landed the off latch in its set state with ILIM and DONE_ON low,
* ending on phases at 31 mA at tt (doc/failures.md)
.tran 0.1u 110u 0 50n

.control
save v(vout) v(vdd) v(lx) i(l1) xdut.ng xdut.bias_ok xdut.ilim
run
meas tran ilim_high max v(xdut.ilim)
echo "ilim_high = $&ilim_high"
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vout) v(vdd) v(lx) i(l1) v(xdut.ng) v(xdut.bias_ok) v(xdut.ilim)
.endc
.end
