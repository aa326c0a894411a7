CALB bias start-up under a charged output
.param vin=0.1 iload=20u istep=20u tstep=1
.include spice/calb_boost.spice
.include benches/board.spice
.include benches/solver.spice
.ic v(vout)=1.15 v(vesr)=0
.tran 0.1u 150u 0 {maxstep}

.control
save i(l1) v(vout) xdut.bias_ok
run

* settle is taken from the start of the rail ramp
meas tran t_ok when v(xdut.bias_ok)=0.8 rise=1
let settle = 1e6*t_ok
let il = abs(i(l1))
meas tran i_ramp max il from=0 to=$&t_ok
let ipeak_ramp = 1e3*i_ramp
meas tran vout_min min v(vout)
echo "settle = $&settle"
echo "ipeak_ramp = $&ipeak_ramp"
echo "vout_min = $&vout_min"
.endc
.end
