CALB on and off timers with the steering latch, and the rail charge of a pulse

* rail through an ammeter
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
crail vdd 0 100n
vhalf half 0 {vdd/2}

* en high for at least six whole cycles after bias_ok (which rises 44 us after the rail ramp starts
* at tt), then low
ven en 0 pwl(0 {vdd} 110u {vdd} 110.01u 0)

xbias vdd 0 ib_fbc ib_clc ib_zcd ib_osc bias_ok calb_bias
xosc vdd 0 ib_osc run_on run_off p_on done_on done_off done_pfet calb_osc_core
xsteer vdd 0 en vdd 0 0 done_on done_off done_pfet bias_ok run_on run_off arm clc_on n_on p_on damp calb_steer

* comparator bias inputs
xfbc ib_fbc ib_fbc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xclc ib_clc ib_clc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xzcd ib_zcd ib_zcd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4

* latch output loads
carm arm 0 5f
cclc clc_on 0 5f
cnon n_on 0 20f
cpon p_on 0 20f
cdamp damp 0 5f

* step control
* breakpoints every 2.5 ns while run_off is high or the on detector starts to fall, as in the oscillator
* testbench, because a coarse step across the detector decision can leave the off detector latched
astep run_off step step_clock
.model step_clock square(cntl_array=[0 0.6 1.2 2.2] freq_array=[1e4 1e4 1e8 1e8] out_low=0 out_high=1 duty_cycle=0.5 rise_time=2.5n fall_time=2.5n)
rstep step 0 1meg
astep_on %vd(run_on xosc.don) step_on step_clock_on
.model step_clock_on square(cntl_array=[0 0.3 0.4 2.2] freq_array=[1e4 1e4 1e8 1e8] out_low=0 out_high=1 duty_cycle=0.5 rise_time=2.5n fall_time=2.5n)
rstep_on step_on 0 1meg

.control
save v(run_on) v(run_off) v(bias_ok) v(half) i(vsupply)
tran 100n 130u

let level = mean(v(half))
let irail = -i(vsupply)

* cycles 4 and 5 after bias_ok, once the settle timer of calb_bias has charged and its inverter
* draws no more crowbar current
meas tran start when v(bias_ok)=$&level rise=1
meas tran on_rise4 when v(run_on)=$&level td=$&start rise=4
meas tran on_fall4 when v(run_on)=$&level td=$&on_rise4 fall=1
meas tran off_fall4 when v(run_off)=$&level td=$&on_fall4 fall=1
meas tran on_rise6 when v(run_on)=$&level td=$&start rise=6
meas tran on_fall5 when v(run_on)=$&level td=$&start fall=5
meas tran off_fall5 when v(run_off)=$&level td=$&on_fall5 fall=1

* rail charge over two whole cycles against the rest after en falls
meas tran q_run integ irail from=$&on_rise4 to=$&on_rise6
meas tran i_rest avg irail from=122u to=130u

let t_on = 1e6*(on_fall4 - on_rise4 + on_fall5 - off_fall4)/2
let t_off = 1e9*(off_fall4 - on_fall4 + off_fall5 - on_fall5)/2
let q_timer = 1e12*(q_run - i_rest*(on_rise6 - on_rise4))/2
let rest_ua = 1e6*i_rest
echo "t_on = $&t_on"
echo "t_off = $&t_off"
echo "q_timer = $&q_timer"
echo "timer_rest = $&rest_ua"
.endc
.end
