CALB power switches: off leakage and on-resistance behind the driver

* rail ramped from 0 V, output held at 1.2 V
vrail rail 0 pwl(0 0 10u {vdd})
rrail rail vdd 1
crail vdd 0 100n
vout vout 0 1.2
vmvout vout vout_p 0

* lx and vin through 1 ohm: 0.1 V, then 1.2 V, then on-state currents
vlx lxs 0 pwl(0 0.1 20u 0.1 20.1u 1.2 30u 1.2 30.1u 1.23 34u 1.23 34.1u 0.04)
rlx lxs lxr 1
vmlx lxr lx 0
rvin lxs vin 1

* gate commands through 1 kohm
vn ns 0 pwl(0 0 34.5u 0 34.501u {vdd} 37u {vdd} 37.001u 0)
vp ps 0 pwl(0 0 30.5u 0 30.501u {vdd} 33u {vdd} 33.001u 0)
rn ns n_on 1k
rp ps p_on 1k
rd damp 0 1k

xdriver vdd vout 0 n_on p_on damp ng pg dg calb_driver
xpower lx vout_p vin 0 ng pg dg cs 0 calb_power

.control
save i(vmvout) i(vmlx) v(lx) v(vout_p) v(pg) v(ng)
tran 10n 38u

* pfet open with 1.1 V across it, then the nfet open with lx at 1.2 V
meas tran i_pfet avg i(vmvout) from=16u to=20u
meas tran i_nfet avg i(vmlx) from=26u to=30u
meas tran i_ramp max i(vmvout) from=0 to=12u

* each switch closed by the driver
let v_pfet = v(lx) - v(vout_p)
meas tran v_p avg v_pfet from=32u to=32.5u
meas tran i_p avg i(vmlx) from=32u to=32.5u
meas tran v_n avg v(lx) from=36u to=36.5u
meas tran i_n avg i(vmlx) from=36u to=36.5u
meas tran pg_on avg v(pg) from=32u to=32.5u

let pfet_leak = 1e6*i_pfet
let nfet_leak = 1e6*i_nfet
let ramp_leak = 1e6*i_ramp
let pfet_ron = v_p/i_p
let nfet_ron = v_n/i_n
echo "pfet_leak = $&pfet_leak"
echo "nfet_leak = $&nfet_leak"
echo "ramp_leak = $&ramp_leak"
echo "pfet_ron = $&pfet_ron"
echo "nfet_ron = $&nfet_ron"
.endc
.end
