CALB feedback comparator thresholds and delay on output ramps
.include benches/rail.spice

* bias generator, other outputs into diode loads
xbias vdd 0 ib_fbc ib_clc ib_zcd ib_osc bias_ok calb_bias
xclc ib_clc ib_clc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xzcd ib_zcd ib_zcd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xosc ib_osc ib_osc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1

* output ramps: up and down at 0.2 mV/us for the thresholds, up at 2 mV/us for the delay
vramp ramp 0 pwl(0 1.19 60u 1.19 210u 1.22 240u 1.22 390u 1.19 400u 1.19 420u 1.23)
rramp ramp vout 1
cout vout 0 10p
xdivider vout fb 0 calb_divider

* bench reference through 10 kohm, EN into the steering latch's input inverter
vref refs 0 0.6
rref refs vref 10k
xfbc vdd 0 ib_fbc fb vref en calb_fbc
cen en 0 3f

* rail midpoint for logic levels
vhalf half 0 {vdd/2}

.control
save v(half) v(vout) v(en)
tran 0.1u 420u
let level = mean(v(half))

meas tran v_high_slow find v(vout) when v(en)=$&level fall=1 td=60u
meas tran v_low find v(vout) when v(en)=$&level rise=1 td=240u
meas tran v_high_fast find v(vout) when v(en)=$&level fall=1 td=400u

* the fast ramp crosses later by its extra slope times the delay
let fbc_delay = 1e6*(v_high_fast - v_high_slow)/(2e3 - 0.2e3)
echo "v_high = $&v_high_slow"
echo "v_low = $&v_low"
echo "fbc_delay = $&fbc_delay"
.endc
.end
