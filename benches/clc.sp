calb_clc current-limit comparator block bench

* rail and bias
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1
csup vdd 0 100n
ibias vdd ib pwl(0 0 12u 0 14u 100n)

* sense resistor at the kelvin point, pgnd metal below it
rpgnd csn 0 0.03
vsense css csn pwl(0 0 60.1u 0 160.1u 20m 161u 20m 162u 0 170.1u 0 184.386u 20m 185u 20m 186u 0 190.1u 0 194.448u 20m 196u 20m)
rsense css cs 180

* enable from the steering latch
von ons 0 pwl(0 0 16u 0 16.002u {vdd} 17u {vdd} 17.002u 0 60u 0 60.002u {vdd} 161u {vdd} 161.002u 0 170u 0 170.002u {vdd} 185u {vdd} 185.002u 0 190u 0 190.002u {vdd})
ron ons clc_on 1k
con clc_on 0 5f

x1 vdd 0 ib cs csn clc_on ilim calb_clc
cload ilim 0 5f

.control
set num_threads=1
tran 2n 196u
let vs = v(cs) - v(csn)

* first on phase after the bias arrives
meas tran first_ilim max v(ilim) from=16u to=17u

* supply current, bias included
meas tran i_idle avg i(vsup) from=40u to=59u
meas tran i_on avg i(vsup) from=70u to=100u

* very slow ramp sets the reference trip
meas tran ref find vs when v(ilim)={vdd/2} rise=1 td=60.05u
meas tran refcsref find v(x1.csref) at=100u
meas tran refcsn find v(csn) at=100u

* slow and fast ramps
meas tran trip find vs when v(ilim)={vdd/2} rise=1 td=170.05u
meas tran tslow when v(ilim)={vdd/2} rise=1 td=170.05u
meas tran tfast when v(ilim)={vdd/2} rise=1 td=190.05u
meas tran xslow when vs=$&ref rise=1 td=170.05u
meas tran xfast when vs=$&ref rise=1 td=190.05u

* a failed measure leaves its figure empty
let delay_slow = (tslow - xslow)*1e9
let delay_fast = (tfast - xfast)*1e9
let trip_mv = trip*1e3
let idle_ua = -i_idle*1e6
let on_ua = -i_on*1e6
let csref_mv = (refcsref - refcsn)*1e3

echo "trip = $&trip_mv"
echo "delay_slow = $&delay_slow"
echo "delay_fast = $&delay_fast"
echo "csref = $&csref_mv"
echo "first_ilim = $&first_ilim"
echo "idle_ua = $&idle_ua"
echo "on_ua = $&on_ua"
.endc
.end
