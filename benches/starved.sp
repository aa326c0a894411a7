CALB starved input at 5 mV, pulses too small to lift LX
.param vin=0.005 iload=20u istep=20u tstep=1
.include spice/calb_boost.spice
.include benches/board.spice
.ic v(vout)=1.15 v(vesr)=0

.control
save i(l1) xdut.ng
tran 0.1u 150u

* on phases from the switch gate, after the bias is up
let high = v(xdut.ng) gt 0.9
let points = length(high)
let later = high[1,points-1]
let earlier = high[0,points-2]
let on_phases = mean(later gt earlier)*(points-1)
meas tran i_min min i(l1)
let reverse_peak = -1e3*i_min
echo "on_phases = $&on_phases"
echo "reverse_peak = $&reverse_peak"
.endc
.end
