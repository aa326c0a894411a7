CALB current-limit trip at 300 mV input and 20 uA load
.param vin=0.3 iload=20u istep=20u tstep=1
.include spice/calb_boost.spice
.include benches/board.spice
.ic v(vout)=1.15 v(vesr)=0

.control
save i(l1) v(lx) xdut.ng xdut.ilim
tran 0.1u 120u

* first on phase, from the switch gate rising to the trip
meas tran t_gate when v(xdut.ng)=0.9 rise=1
meas tran t_trip when v(xdut.ilim)=0.9 rise=1
meas tran t_open when v(xdut.ng)=0.9 fall=1
meas tran i_trip find i(l1) at=$&t_trip

* true peaks over every pulse of the run
meas tran i_peak max i(l1)
meas tran lx_peak max v(lx)

let ipeak = 1e3*i_peak
let itrip = 1e3*i_trip
let t_ilim = 1e6*(t_trip - t_gate)
let t_on = 1e6*(t_open - t_gate)
echo "ipeak = $&ipeak"
echo "i_at_ilim = $&itrip"
echo "t_ilim = $&t_ilim"
echo "t_on = $&t_on"
echo "vlx_peak = $&lx_peak"
.endc
.end
