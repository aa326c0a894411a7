CALB rail current with the output above regulation
.param vin=0.1 iload=0 istep=0 tstep=1
.include spice/calb_boost.spice
.include benches/board.spice
.ic v(vout)=1.26 v(vesr)=0

.control
save v(vdd) i(vrail) xdut.ng
tran 1u 300u

* rail current in uA, averaged once the bias has settled
let irail = -i(vrail)
meas tran i_avg avg irail from=200u to=300u
let rail_current = 1e6*i_avg

* rising edges of the switch gate over the whole run
let high = v(xdut.ng) gt 0.9
let points = length(high)
let later = high[1,points-1]
let earlier = high[0,points-2]
let edges = mean(later gt earlier)*(points-1)
echo "rail_current = $&rail_current"
echo "switching_edges = $&edges"
.endc
.end
