CALB feedback comparator thresholds, delay and EN edges on slow and fast output ramps
.include benches/rail.spice

* bias generator, other outputs into diode loads
xbias vdd 0 ibm ib_clc ib_zcd ib_osc bias_ok calb_bias
vib ibm ib_fbc 0
xclc ib_clc ib_clc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xzcd ib_zcd ib_zcd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xosc ib_osc ib_osc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1

* output ramp at 0.2 mV/us through the divider, slower than the converter's valley approach.
* The output starts at 1.15 V, as in the converter benches: the input pair pulls FB up by
* 15 to 25 mV while the rail ramps, which from 1.19 V would cross the upper threshold.
vramp ramp bump pwl(0 1.15 40u 1.15 60u 1.19 210u 1.22 240u 1.22 390u 1.19)
vbump bump 0 pulse(0 0 174u 1n 1n 20n 250n 24)
rramp ramp vout 1
cout vout 0 10p
xdivider vout fb 0 calb_divider

* bench reference through 10 kohm, EN into the steering latch's input inverter
vref refs 0 0.6
rref refs vref 10k
vsupply vdd vdd_fbc 0
xfbc vdd_fbc 0 ib_fbc fb vref en calb_fbc
cen en 0 3f

.control
save v(vout) v(vdd) v(en) v(bias_ok) v(fb) i(vsupply) i(vib)
tran 0.1u 400u
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vout) v(vdd) v(en) v(bias_ok)

* thresholds on the slow ramp
meas tran t_up when v(en)={vdd/2} fall=1 td=30u
meas tran t_down when v(en)={vdd/2} rise=1 td=240u
meas tran vout_rise find v(vout) at=t_up
meas tran vout_fall find v(vout) at=t_down
meas tran fb_rise find v(fb) at=t_up
meas tran fb_fall find v(fb) at=t_down
let fb_hysteresis_mv = 1e3*(fb_rise - fb_fall)
let fb_offset_mv = 1e3*(fb_fall - 0.6)
echo "vout_rise = $&vout_rise"
echo "vout_fall = $&vout_fall"
echo "fb_rise = $&fb_rise"
echo "fb_fall = $&fb_fall"
echo "fb_hysteresis_mv = $&fb_hysteresis_mv"
echo "fb_offset_mv = $&fb_offset_mv"
set rise_level = "$&fb_rise"
set fall_level = "$&fb_fall"

* rail current with EN high and with EN low, and the bias current taken
meas tran i_high avg i(vsupply) from=30u to=40u
meas tran i_low avg i(vsupply) from=220u to=240u
meas tran i_bias avg i(vib) from=220u to=240u
let rail_high_ua = 1e6*i_high
let rail_low_ua = 1e6*i_low
let ib_ua = 1e6*i_bias
echo "rail_high_ua = $&rail_high_ua"
echo "rail_low_ua = $&rail_low_ua"
echo "ib_ua = $&ib_ua"

* FB at 1 mV/us up and down through both thresholds, then down through the lower one
* with 20 ns bumps of +30 mV on the output every 250 ns
alter @vramp[pwl] = [ 0 1.15 40u 1.15 60u 1.19 70u 1.19 90u 1.23 120u 1.23 140u 1.19 150u 1.19 155u 1.215 170u 1.215 180u 1.195 200u 1.195 ]
alter @vbump[pulse] = [ 0 30m 174u 1n 1n 20n 250n 24 ]
tran 0.02u 200u
meas tran x_up when v(fb)=$rise_level rise=1 td=70u
meas tran e_up when v(en)={vdd/2} fall=1 td=70u
meas tran x_down when v(fb)=$fall_level fall=1 td=120u
meas tran e_down when v(en)={vdd/2} rise=1 td=120u
meas tran fb_a find v(fb) at=75u
meas tran fb_b find v(fb) at=79u
let delay_rise_us = 1e6*(e_up - x_up)
let delay_fall_us = 1e6*(e_down - x_down)
let fb_ramp_mv_us = 1e3*(fb_b - fb_a)/4
echo "delay_rise_us = $&delay_rise_us"
echo "delay_fall_us = $&delay_fall_us"
echo "fb_ramp_mv_us = $&fb_ramp_mv_us"

* EN edges in the fast ramps and in the bumped crossing
let high = v(en) gt {vdd/2}
let points = length(high)
let change = abs(high[1,points-1] - high[0,points-2])
let late = time[1,points-1]
let ramp_window = (late ge 60u) and (late lt 150u)
let bump_window = (late ge 160u) and (late le 200u)
let ramp_edges = mean(change*ramp_window)*length(change)
let bump_edges = mean(change*bump_window)*length(change)
echo "fast_ramp_edges = $&ramp_edges"
echo "bump_edges = $&bump_edges"
.endc
.end
