CALB current-limit trip at 300 mV input and 20 uA load
.param vin=0.3 iload=20u istep=20u tstep=1
.include spice/calb_boost.spice
.include benches/board.spice
.include benches/solver.spice
.include benches/steps.spice
.include benches/edges.spice
.ic v(vout)=1.15 v(vesr)=0
.tran 0.1u 80u 0 {maxstep}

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
