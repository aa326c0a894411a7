calb_zcd zero-current comparator block bench

* rail, bias and output
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1
csup vdd 0 100n
ibias vdd ib 100n
vo vos 0 1.2
ro vos vout 0.1
co vout 0 100n

* lx behind the closed pfet; edges on arm and lx
vlx lxs 0 pwl(0 0
+ 21u 0 21.001u 1.7 21.2u 1.25 23u 1.25 24.75u 1.18 26u 1.18 26.001u 0
+ 31u 0 31.001u 1.7 31.2u 1.25 33u 1.25 33.875u 1.18 36u 1.18 36.001u 0
+ 41u 0 41.05u 1.22 42u 1.22 72u 1.19 73u 1.19 73.001u 0
+ 80u 0.01 80.001u 1.85 80.004u 1.255 81.104u 1.2 81.504u 1.18 82u 1.18 82.001u 0)
rlx lxs lx 1.5
clx lx 0 5p
varm arms 0 pwl(0 0 20u 0 20.002u {vdd} 26.5u {vdd} 26.502u 0 30u 0 30.002u {vdd} 36.5u {vdd} 36.502u 0 40u 0 40.002u {vdd} 73.5u {vdd} 73.502u 0 80u 0 80.001u {vdd} 82u {vdd} 82.002u 0)
rarm arms arm 1k
carm arm 0 5f

x1 vdd 0 ib lx vout arm zc lxhi calb_zcd
czc zc 0 5f
clxhi lxhi 0 5f

.control
set num_threads=1
tran 1n 83u
let dlx = v(lx) - v(vout)

* fast rising edge
meas tran tup when dlx=0 rise=1 td=20.5u
meas tran thi when v(lxhi)={vdd/2} rise=1 td=20.5u

* falling ramps at 40 and 80 mV/us
meas tran x40 when dlx=0 fall=1 td=23u
meas tran z40 when v(zc)={vdd/2} rise=1 td=23u
meas tran x80 when dlx=0 fall=1 td=33u
meas tran z80 when v(zc)={vdd/2} rise=1 td=33u

* zc and lxhi never high together
let both = (v(zc) + v(lxhi) - abs(v(zc) - v(lxhi)))/2
meas tran overlap max both from=20u to=83u

* slow ramp at 1 mV/us
meas tran offs find dlx when v(zc)={vdd/2} rise=1 td=42u

* arm as lx jumps to vout + 0.65 V and settles at vout + 55 mV
meas tran tlate when dlx=0.01 fall=1 td=80.1u
meas tran false_zc max v(zc) from=80.001u to=tlate

* a failed measure leaves its figure empty
let lxhi_delay = (thi - tup)*1e9
let delay_40 = (z40 - x40)*1e9
let delay_80 = (z80 - x80)*1e9
let offset = offs*1e3

echo "delay_40 = $&delay_40"
echo "delay_80 = $&delay_80"
echo "offset = $&offset"
echo "lxhi_delay = $&lxhi_delay"
echo "overlap = $&overlap"
echo "false_zc = $&false_zc"
.endc
.end
