* calb oscillator, bias and steering latch with EN high

* rail
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
crail vdd 0 100n
vhalf half 0 {vdd/2}

xbias vdd 0 ib_fbc ib_clc ib_zcd ib_osc bias_ok calb_bias
xosc vdd 0 ib_osc run_on run_off p_on done_on done_off done_pfet calb_osc_core
xsteer vdd 0 vdd vdd 0 0 done_on done_off done_pfet bias_ok run_on run_off arm clc_on n_on p_on damp calb_steer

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
* these square waves on spare nodes set a breakpoint every 2.5 ns while run_off is high, while the steering latch blanks the start of an on phase, or while the on detector starts to fall
* a coarse step across the detector decision can leave the off detector latched, which ends the next off phase within a few nanoseconds
* a coarse step across the blanking edge, about 70 ns into an on phase, flipped the phase latch with no input and ended that on phase early
astep run_off step step_clock
.model step_clock square(cntl_array=[0 0.6 1.2 2.2] freq_array=[1e4 1e4 1e8 1e8] out_low=0 out_high=1 duty_cycle=0.5 rise_time=2.5n fall_time=2.5n)
rstep step 0 1meg
astep_on %vd(run_on xosc.don) step_on step_clock_on
.model step_clock_on square(cntl_array=[0 0.3 0.4 2.2] freq_array=[1e4 1e4 1e8 1e8] out_low=0 out_high=1 duty_cycle=0.5 rise_time=2.5n fall_time=2.5n)
rstep_on step_on 0 1meg
astep_blank %vd(run_on xsteer.blank_done) step_blank step_clock_on
rstep_blank step_blank 0 1meg

* cycle counter
* counts run_on rises after bias_ok and ends the run at the sixth, which is past the last measured cycle at every corner
abridge [run_on bias_ok] [run_on_d bias_ok_d] to_digital
.model to_digital adc_bridge(in_low=0.6 in_high=1.2)
apullup one_d pullup
.model pullup d_pullup
areset bias_ok_d reset_d inverter
.model inverter d_inverter
acount0 one_d run_on_d null reset_d count0 count0_b toggle
acount1 one_d count0_b null reset_d count1 count1_b toggle
acount2 one_d count1_b null reset_d count2 count2_b toggle
.model toggle d_tff
adone [count1 count2] done_d and2
.model and2 d_and
adac [done_d] [done] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1)
rdone done 0 1meg

.control
set num_threads=1
save v(run_on) v(run_off) v(bias_ok) v(half) v(done)
option method=gear
stop when v(done) > 0.5
tran 100n 200u

let level = mean(v(half))

* cycles 2 to 4 after bias_ok
meas tran start when v(bias_ok)=$&level rise=1

meas tran on_rise2 when v(run_on)=$&level td=$&start rise=2
meas tran on_fall2 when v(run_on)=$&level td=$&on_rise2 fall=1
meas tran off_rise2 when v(run_off)=$&level td=$&on_rise2 rise=1
meas tran off_fall2 when v(run_off)=$&level td=$&off_rise2 fall=1

meas tran on_rise3 when v(run_on)=$&level td=$&start rise=3
meas tran on_fall3 when v(run_on)=$&level td=$&on_rise3 fall=1
meas tran off_rise3 when v(run_off)=$&level td=$&on_rise3 rise=1
meas tran off_fall3 when v(run_off)=$&level td=$&off_rise3 fall=1

meas tran on_rise4 when v(run_on)=$&level td=$&start rise=4
meas tran on_fall4 when v(run_on)=$&level td=$&on_rise4 fall=1
meas tran off_rise4 when v(run_off)=$&level td=$&on_rise4 rise=1
meas tran off_fall4 when v(run_off)=$&level td=$&off_rise4 fall=1

let t_on = (on_fall2 - on_rise2 + on_fall3 - on_rise3 + on_fall4 - on_rise4) / 3 * 1e6
let t_off = (off_fall2 - off_rise2 + off_fall3 - off_rise3 + off_fall4 - off_rise4) / 3 * 1e9
let ratio = t_on / t_off * 1000
echo "t_on = $&t_on"
echo "t_off = $&t_off"
echo "ratio = $&ratio"
.endc

.end
