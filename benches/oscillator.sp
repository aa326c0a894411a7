* calb oscillator, bias and steering latch with EN high

* rail
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
crail vdd 0 100n
vhalf half 0 {vdd/2}

xbias vdd 0 ib_fbc ib_clc ib_zcd ib_osc bias_ok calb_bias
xosc vdd 0 ib_osc run_on run_off done_on done_off calb_osc_core
xsteer vdd 0 vdd vdd 0 0 done_on done_off bias_ok run_on run_off arm clc_on n_on p_on damp calb_steer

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

.control
set num_threads=1
save v(run_on) v(run_off) v(bias_ok) v(half)
tran 0.5n 75u 0 0.5n

let level = mean(v(half))

* edges of cycles 2 to 4 after bias_ok
* run_off can cross mid-rail a few ps before run_on does, so its search starts 50 ns early
meas tran start when v(bias_ok)=$&level rise=1
meas tran on_rise2 when v(run_on)=$&level td=$&start rise=2
meas tran on_fall2 when v(run_on)=$&level td=$&on_rise2 fall=1
let early2 = on_fall2 - 50n
meas tran off_rise2 when v(run_off)=$&level td=$&early2 rise=1
meas tran off_fall2 when v(run_off)=$&level td=$&off_rise2 fall=1

meas tran on_rise3 when v(run_on)=$&level td=$&start rise=3
meas tran on_fall3 when v(run_on)=$&level td=$&on_rise3 fall=1
let early3 = on_fall3 - 50n
meas tran off_rise3 when v(run_off)=$&level td=$&early3 rise=1
meas tran off_fall3 when v(run_off)=$&level td=$&off_rise3 fall=1

meas tran on_rise4 when v(run_on)=$&level td=$&start rise=4
meas tran on_fall4 when v(run_on)=$&level td=$&on_rise4 fall=1
let early4 = on_fall4 - 50n
meas tran off_rise4 when v(run_off)=$&level td=$&early4 rise=1
meas tran off_fall4 when v(run_off)=$&level td=$&off_rise4 fall=1

let t_on = (on_fall2 - on_rise2 + on_fall3 - on_rise3 + on_fall4 - on_rise4) / 3 * 1e6
let t_off = (off_fall2 - off_rise2 + off_fall3 - off_rise3 + off_fall4 - off_rise4) / 3 * 1e9
let ratio = t_on / t_off * 1000
echo "t_on = $&t_on"
echo "t_off = $&t_off"
echo "ratio = $&ratio"
.endc

.end
