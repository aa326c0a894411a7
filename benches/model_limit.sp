CALB current-limit trip and delay on two inductor current ramps
.include benches/rail.spice

* bias generator, outputs other than the comparator's into diode loads
xbias vdd 0 ib_fbc ib_clc ib_zcd ib_osc bias_ok calb_bias
xfbc ib_fbc ib_fbc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xzcd ib_zcd ib_zcd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xosc ib_osc ib_osc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1

* output and generator held, pgnd metal below the kelvin point
vout vout 0 1.2
vin vin 0 0.1
rpgnd csn 0 30m

* nfet closed for each ramp; the comparator enabled with it
vn ns 0 pwl(0 0 24u 0 24.001u {vdd} 56u {vdd} 56.001u 0 60u 0 60.001u {vdd} 68u {vdd} 68.001u 0)
rn ns n_on 1k
rp p_on 0 1k
rd damp 0 1k
vclc clcs 0 pwl(0 0 24u 0 24.001u {vdd} 56u {vdd} 56.001u 0 60u 0 60.001u {vdd} 68u {vdd} 68.001u 0)
rclc clcs clc_on 1k
con clc_on 0 5f

* inductor current into lx at 2 and 10 mA/us, back to zero before the nfet opens
ilx 0 lxa pwl(0 0 25u 0 55u 60m 55.5u 0 61u 0 67u 60m 67.5u 0)
vmlx lxa lx 0

xdriver vdd vout 0 n_on p_on damp ng pg dg calb_driver
xpower lx vout vin 0 ng pg dg cs csn calb_power
xclc vdd 0 ib_clc cs csn clc_on ilim calb_clc
cilim ilim 0 5f

* rail midpoint for logic levels
vhalf half 0 {vdd/2}

.control
save v(half) v(ilim) i(vrail) i(vmlx)
tran 2n 68u 0 5n
let level = mean(v(half))

let irail = -i(vrail)

* current at the trip on each ramp
meas tran t_slow when v(ilim)=$&level rise=1 td=25u
meas tran t_fast when v(ilim)=$&level rise=1 td=61u
meas tran i_slow find i(vmlx) at=$&t_slow
meas tran i_fast find i(vmlx) at=$&t_fast

* rail current with the comparator enabled and disabled, both before the trip
meas tran i_enabled avg irail from=26u to=30u
meas tran i_disabled avg irail from=20u to=23.9u

let trip_slow = 1e3*i_slow
let trip_fast = 1e3*i_fast
let clc_on_ua = 1e6*(i_enabled - i_disabled)
echo "trip_slow = $&trip_slow"
echo "trip_fast = $&trip_fast"
echo "clc_on_ua = $&clc_on_ua"
.endc
.end
