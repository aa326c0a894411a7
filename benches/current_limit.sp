CALB current-limit trip at 300 mV input and 20 uA load
.param vin=0.3 iload=20u istep=20u tstep=1
.include spice/calb_boost.spice
.include benches/board.spice
.ic v(vout)=1.15 v(vesr)=0

.control
save i(l1) v(lx) xdut.ng xdut.ilim
tran 0.1u 80u

* the third on phase, well after the bias is up; the limit ends it long before the on timer
meas tran t_gate when v(xdut.ng)=0.9 rise=3
meas tran t_open when v(xdut.ng)=0.9 fall=1 td=$&t_gate
meas tran i_open find i(l1) at=$&t_open

* true peaks over every pulse of the run
meas tran i_peak max i(l1)
meas tran lx_peak max v(lx)
meas tran ilim_high max v(xdut.ilim)

let ipeak = 1e3*i_peak
let i_at_open = 1e3*i_open
let t_on = 1e6*(t_open - t_gate)
echo "ipeak = $&ipeak"
echo "i_at_open = $&i_at_open"
echo "t_on = $&t_on"
echo "vlx_peak = $&lx_peak"
echo "ilim_high = $&ilim_high"
.endc
.end
