CALB feedback comparator thresholds and EN edges on a slow output ramp
.include benches/rail.spice

* bias generator, other outputs into diode loads
xbias vdd 0 ib_fbc ib_clc ib_zcd ib_osc bias_ok calb_bias
xclc ib_clc ib_clc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xzcd ib_zcd ib_zcd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xosc ib_osc ib_osc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1

* output ramp, 0.2 mV/us through the divider as the converter's valley approach is slower still
vramp ramp 0 pwl(0 1.19 60u 1.19 210u 1.22 240u 1.22 390u 1.19)
rramp ramp vout 1
cout vout 0 10p
xdivider vout fb 0 calb_divider

* bench reference through 10 kohm, EN into the steering latch's input inverter
vref refs 0 0.6
rref refs vref 10k
xfbc vdd 0 ib_fbc fb vref en calb_fbc
cen en 0 3f

.tran 0.1u 400u
.control
save v(vout) v(vdd) v(en) v(bias_ok)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vout) v(vdd) v(en) v(bias_ok)
.endc
.end
