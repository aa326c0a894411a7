calb_zcd zero-current comparator block bench

* rail and bias
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1
csup vdd 0 100n
xbias vdd 0 ib_fbc ib_clc ib_bias ib_osc bias_ok calb_bias
rfbc ib_fbc 0 1meg
rclc ib_clc 0 1meg
rosc vdd ib_osc 1meg

* output
vo vos 0 1.2
ro vos vout 0.1
co vout 0 100n

* lx behind the closed pfet, arm from the steering latch
* events start 50 us late so that the bias has settled
vlx lxs 0 pwl(0 0
+ 71u 0 71.001u 1.7 71.2u 1.25 73u 1.25 74.75u 1.18 76u 1.18 76.001u 0
+ 81u 0 81.001u 1.7 81.2u 1.25 83u 1.25 83.875u 1.18 86u 1.18 86.001u 0
+ 91u 0 91.05u 1.22 92u 1.22 122u 1.19 123u 1.19 123.001u 0
+ 130u 0.01 130.001u 1.85 130.004u 1.255 131.104u 1.2 131.504u 1.18 132u 1.18 132.001u 0
+ 141u 0 141.001u 1.7 141.2u 1.25 143u 1.25 144.75u 1.18 146u 1.18 146.001u 0
+ 151u 0 151.001u 1.7 151.2u 1.25 153u 1.25 153.875u 1.18 156u 1.18 156.001u 0
+ 161u 0 161.05u 1.22 162u 1.22 192u 1.19 193u 1.19 193.001u 0)
rlx lxs lx 1.5
clx lx 0 5p
varm arms 0 pwl(0 0 70u 0 70.002u {vdd} 76.5u {vdd} 76.502u 0 80u 0 80.002u {vdd} 86.5u {vdd} 86.502u 0 90u 0 90.002u {vdd} 123.5u {vdd} 123.502u 0 130u 0 130.001u {vdd} 132u {vdd} 132.002u 0
+ 140u 0 140.002u {vdd} 146.5u {vdd} 146.502u 0 150u 0 150.002u {vdd} 156.5u {vdd} 156.502u 0 160u 0 160.002u {vdd} 193.5u {vdd} 193.502u 0)
rarm arms arm 1k
carm arm 0 5f

* en low from 134 us, the last pulse of a burst: the ramps again
ven en 0 pwl(0 0 10u {vdd} 134u {vdd} 134.01u 0)

* zero-volt sources read the block's own rail and bias currents
vizd vdd vddz 0
viib ib_bias ib 0
x1 vddz 0 ib lx vout arm zc lxhi en calb_zcd
czc zc 0 5f
clxhi lxhi 0 5f

.control
set num_threads=1
save v(vdd) v(lx) v(vout) v(arm) v(zc) v(lxhi) i(vizd) i(vo) i(viib)
tran 1n 196u
let dlx = v(lx) - v(vout)

* logic threshold at half the settled rail
meas tran vrail find v(vdd) at=60u

* fast rising edge
meas tran tup when dlx=0 rise=1 td=70.5u
meas tran thi when v(lxhi)={vrail/2} rise=1 td=70.5u

* falling ramps at 40 and 80 mV/us
meas tran x40 when dlx=0 fall=1 td=73u
meas tran z40 when v(zc)={vrail/2} rise=1 td=73u
meas tran x80 when dlx=0 fall=1 td=83u
meas tran z80 when v(zc)={vrail/2} rise=1 td=83u

* zc and lxhi never high together
let both = (v(zc) + v(lxhi) - abs(v(zc) - v(lxhi)))/2
meas tran overlap max both from=70u to=196u

* slow ramp at 1 mV/us
meas tran offs find dlx when v(zc)={vrail/2} rise=1 td=92u

* arm as lx jumps to vout + 0.65 V and settles at vout + 55 mV
meas tran tlate when dlx=0.01 fall=1 td=130.1u
meas tran false_zc max v(zc) from=130.001u to=tlate

* the same ramps with en low
meas tran x40e when dlx=0 fall=1 td=143u
meas tran z40e when v(zc)={vrail/2} rise=1 td=143u
meas tran x80e when dlx=0 fall=1 td=153u
meas tran z80e when v(zc)={vrail/2} rise=1 td=153u
meas tran offse find dlx when v(zc)={vrail/2} rise=1 td=162u

* block currents, disarmed with lx low and armed with lx above vout
meas tran ib_avg avg i(viib) from=60u to=69u
meas tran rail_idle avg i(vizd) from=60u to=69u
meas tran vout_idle avg i(vo) from=60u to=69u
meas tran rail_armed avg i(vizd) from=72u to=73u
meas tran vout_armed avg i(vo) from=72u to=73u
meas tran vout_armed_end avg i(vo) from=142u to=143u

* a failed measure leaves its figure empty
let lxhi_delay = (thi - tup)*1e9
let delay_40 = (z40 - x40)*1e9
let delay_80 = (z80 - x80)*1e9
let offset = offs*1e3
let delay_40_end = (z40e - x40e)*1e9
let delay_80_end = (z80e - x80e)*1e9
let offset_end = offse*1e3
let ib_na = ib_avg*1e9
let rail_idle_ua = rail_idle*1e6
let vout_idle_ua = -vout_idle*1e6
let rail_armed_ua = rail_armed*1e6
let vout_armed_ua = -vout_armed*1e6
let vout_armed_end_ua = -vout_armed_end*1e6

echo "delay_40 = $&delay_40"
echo "delay_80 = $&delay_80"
echo "offset = $&offset"
echo "delay_40_end = $&delay_40_end"
echo "delay_80_end = $&delay_80_end"
echo "offset_end = $&offset_end"
echo "lxhi_delay = $&lxhi_delay"
echo "overlap = $&overlap"
echo "false_zc = $&false_zc"
echo "ib_na = $&ib_na"
echo "rail_idle_ua = $&rail_idle_ua"
echo "vout_idle_ua = $&vout_idle_ua"
echo "rail_armed_ua = $&rail_armed_ua"
echo "vout_armed_ua = $&vout_armed_ua"
echo "vout_armed_end_ua = $&vout_armed_end_ua"
.endc
.end
