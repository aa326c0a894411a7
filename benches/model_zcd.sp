CALB zero-current comparator delay and offset on two falling ramps, armed output current
.include benches/rail.spice

* bias generator, outputs other than the comparator's into diode loads
xbias vdd 0 ib_fbc ib_clc ib_zcd ib_osc bias_ok calb_bias
xfbc ib_fbc ib_fbc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xclc ib_clc ib_clc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xosc ib_osc ib_osc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1

* output through an ammeter
vo vos 0 1.2
vmo vos vom 0
ro vom vout 0.1
co vout 0 100n

* lx behind the closed pfet: a jump over the output, then falling at 40 and 80 mV/us
vlx lxs 0 pwl(0 0
+ 21u 0 21.001u 1.7 21.2u 1.25 23u 1.25 24.75u 1.18 26u 1.18 26.001u 0
+ 31u 0 31.001u 1.7 31.2u 1.25 33u 1.25 33.875u 1.18 36u 1.18 36.001u 0)
rlx lxs lx 1.5
clx lx 0 5p
varm arms 0 pwl(0 0 20u 0 20.002u {vdd} 26.5u {vdd} 26.502u 0 30u 0 30.002u {vdd} 36.5u {vdd} 36.502u 0)
rarm arms arm 1k
carm arm 0 5f

x1 vdd 0 ib_zcd lx vout arm zc lxhi vdd calb_zcd
czc zc 0 5f
clxhi lxhi 0 5f

* rail midpoint for logic levels
vhalf half 0 {vdd/2}

.control
save v(half) v(lx) v(vout) v(zc) v(lxhi) i(vmo)

* no step limit: with a 2 ns limit node xb of the reworked comparator fails to converge at a
* breakpoint ("timestep too small"), at 36 us or at the end of the run, and the truncation error alone moves the
* measured delays by under 2 ns
tran 1n 35.9u
let level = mean(v(half))
let dlx = v(lx) - v(vout)

* zc against the zero crossing on each ramp; negative is early
meas tran x40 when dlx=0 fall=1 td=23u
meas tran z40 when v(zc)=$&level rise=1 td=23u
meas tran x80 when dlx=0 fall=1 td=33u
meas tran z80 when v(zc)=$&level rise=1 td=33u
meas tran up when dlx=0 rise=1 td=20.5u
meas tran hi when v(lxhi)=$&level rise=1 td=20.5u

* output current armed with lx above the output, and disarmed
meas tran i_armed avg i(vmo) from=22u to=22.9u
meas tran i_disarmed avg i(vmo) from=28u to=29.9u

let early_40 = 1e9*(z40 - x40)
let early_80 = 1e9*(z80 - x80)
let lxhi_delay = 1e9*(hi - up)
let arm_ua = 1e6*(i_armed - i_disarmed)
let rest_ua = 1e6*i_disarmed
echo "zc_40 = $&early_40"
echo "zc_80 = $&early_80"
echo "lxhi_delay = $&lxhi_delay"
echo "arm_ua = $&arm_ua"
echo "zcd_rest_ua = $&rest_ua"
.endc
.end
