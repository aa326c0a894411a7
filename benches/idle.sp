CALB rail current with the output above regulation
.param vin=0.1 iload=0 istep=0 tstep=1
.include spice/calb_boost.spice
.include benches/board.spice
.include benches/solver.spice
.ic v(vout)=1.26 v(vesr)=0
.tran 1u 300u 0 {maxstep}

.control
save v(vdd) i(vrail) xdut.ng
run

* rail current in uA, averaged once the bias has settled
let irail = -i(vrail)
meas tran i_avg avg irail from=200u to=300u
let rail_current = 1e6*i_avg
echo "rail_current = $&rail_current"
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(xdut.ng)
.endc
.end
