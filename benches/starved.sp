CALB starved input at 5 mV, pulses too small to lift LX
.param vin=0.005 iload=20u istep=20u tstep=1
.include spice/calb_boost.spice
.include benches/board.spice
.include benches/solver.spice
.ic v(vout)=1.15 v(vesr)=0
.tran 0.1u 150u 0 {maxstep}

.control
save v(vdd) i(l1) xdut.ng
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) i(l1) v(xdut.ng)
.endc
.end
