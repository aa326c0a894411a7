calb_clc current-limit comparator block bench

* rail and bias
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1
csup vdd 0 100n
ibias vdd ib 100n

* sense resistor at the kelvin point, pgnd metal below it
rpgnd csn 0 0.03
vsense css csn pwl(0 0 20.1u 0 120.1u 20m 121u 20m 122u 0 130.1u 0 144.386u 20m 145u 20m 146u 0 150.1u 0 154.448u 20m 156u 20m)
rsense css cs 180

* enable from the steering latch
von ons 0 pwl(0 0 20u 0 20.002u {vdd} 121u {vdd} 121.002u 0 130u 0 130.002u {vdd} 145u {vdd} 145.002u 0 150u 0 150.002u {vdd})
ron ons clc_on 1k
con clc_on 0 5f

x1 vdd 0 ib cs csn clc_on ilim calb_clc
cload ilim 0 5f

.control
set num_threads=1
tran 2n 156u

* very slow ramp sets the reference trip
let ref = -1
let trip = -1
let dslow = -1
let dfast = -1
meas tran ref find v(cs,csn) when v(ilim)={vdd/2} rise=1 td=20.05u
meas tran refcsref find v(x1.csref,csn) at=19u

* slow and fast ramps
meas tran trip find v(cs,csn) when v(ilim)={vdd/2} rise=1 td=130.05u
meas tran tslow when v(ilim)={vdd/2} rise=1 td=130.05u
meas tran tfast when v(ilim)={vdd/2} rise=1 td=150.05u
if ref > 0
  meas tran xslow when v(cs,csn)=$&ref rise=1 td=130.05u
  meas tran xfast when v(cs,csn)=$&ref rise=1 td=150.05u
  let dslow = (tslow - xslow)*1e9
  let dfast = (tfast - xfast)*1e9
end
let trip_mv = trip*1e3
let csref_mv = refcsref*1e3
echo "trip = $&trip_mv"
echo "delay_slow = $&dslow"
echo "delay_fast = $&dfast"
echo "csref = $&csref_mv"
.endc
.end
