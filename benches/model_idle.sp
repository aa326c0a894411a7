CALB rail and output currents with no switching
.include spice/calb_boost.spice
.include benches/rail.spice

* output held above regulation through an ammeter, lx at the generator through the anti-ring switch
vin vin 0 0.1
vout vouts 0 1.26
vmout vouts vout 0
rlx lx vin 10k
vref refs 0 0.6
rref refs vref 10k

xdut vdd 0 0 vin vout lx vref calb_boost

.control
save i(vrail) i(vmout) xdut.ng
tran 0.1u 200u 0 1u
meas tran i_rail avg i(vrail) from=150u to=200u
meas tran i_out avg i(vmout) from=150u to=200u
meas tran ng_high max v(xdut.ng) from=20u to=200u
let rail_ua = -1e6*i_rail
let out_ua = 1e6*i_out
echo "rail_ua = $&rail_ua"
echo "out_ua = $&out_ua"
echo "ng_high = $&ng_high"
.endc
.end
