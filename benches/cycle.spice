* efficiency and valley over one whole regulation cycle
* expects a finished transient and the vector load (A)
.control
* the first burst after the bias is up lifts the output from its pre-charge
* en can chatter for a few microseconds at either threshold, so the cycle starts at the first valley
* 50 us after that burst, and ends at the first valley 0.7 idle times after its start
meas tran t_bias when v(xdut.bias_ok)=0.8 rise=1
meas tran t_full when v(xdut.en)=0.8 fall=1 td=$&t_bias
let t_quiet = t_full + 50u
meas tran t_start when v(xdut.en)=0.8 rise=1 td=$&t_quiet
let t_later = t_start + 0.7*(t_start - t_full)
meas tran t_end when v(xdut.en)=0.8 rise=1 td=$&t_later

let pload = v(vout)*load
let pgen = -v(vin)*i(vgen)
let prail = -v(vdd)*i(vrail)
meas tran e_load integ pload from=$&t_start to=$&t_end
meas tran e_gen integ pgen from=$&t_start to=$&t_end
meas tran e_rail integ prail from=$&t_start to=$&t_end

* energy change of the output capacitor, at its plates
let vcap = v(vout) - v(vesr)
meas tran vc_start find vcap at=$&t_start
meas tran vc_end find vcap at=$&t_end
meas tran valley min v(vout) from=$&t_start to=$&t_end

let e_cap = 0.5*4.7u*(vc_end^2 - vc_start^2)
let efficiency = 100*(e_load + e_cap)/(e_gen + e_rail)
let cycle_us = 1e6*(t_end - t_start)
echo "efficiency = $&efficiency"
echo "valley = $&valley"
echo "cycle_us = $&cycle_us"
.endc
