CALB switch driver charge per pulse from the rail and from the output

* rail ramped from 0 V, output held at 1.2 V, each driver supply through an ammeter
vrail rail 0 pwl(0 0 10u {vdd})
rrail rail vdd 1
crail vdd 0 100n
vmvdd vdd vdd_d 0
vout vouts 0 1.2
rout vouts vout 0.1
cout vout 0 4.7u
vmvout vout vout_d 0

* lx held 50 mV above the output through 100 ohm, so it swings as in the converter
vlx lxs 0 1.25
rlx lxs lx 100
vgen gen 0 0.1
rgen gen vin 1
cin vin 0 10u

* converter order: N_ON 1 us, P_ON 300 ns, then N_ON again as P_ON falls
vn ns 0 pwl(0 0 12u 0 12.001u {vdd} 13u {vdd} 13.001u 0 13.32u 0 13.321u {vdd} 14.32u {vdd} 14.321u 0)
vp ps 0 pwl(0 0 13.02u 0 13.021u {vdd} 13.32u {vdd} 13.321u 0)
rn ns n_on 1k
rp ps p_on 1k
rd damp 0 1k

* the dead-time node charges slowly and needs the tighter tolerance
.option reltol=1e-4

xdriver vdd_d vout_d 0 n_on p_on damp ng pg dg calb_driver
xpower lx vout vin 0 ng pg dg cs 0 calb_power

* rail midpoint for logic levels
vhalf half 0 {vdd/2}

.control
save v(half) v(ng) v(pg) v(p_on) v(n_on) i(vmvdd) i(vmvout)
tran 1n 20u 0 2n
let level = mean(v(half))

* one whole pulse, from the fall of N_ON to its next fall, less the rest current
meas tran i_rest_vdd avg i(vmvdd) from=16u to=20u
meas tran i_rest_vout avg i(vmvout) from=16u to=20u
meas tran q_vdd integ i(vmvdd) from=12.99u to=14.31u
meas tran q_vout integ i(vmvout) from=12.99u to=14.31u

* pfet closing and nfet opening delays from the commands
meas tran p_on_up when v(p_on)=$&level rise=1 td=13u
meas tran pg_half when v(pg)=0.6 fall=1 td=13u
meas tran n_on_down when v(n_on)=$&level fall=1 td=12.9u
meas tran ng_half when v(ng)=$&level fall=1 td=12.9u

let q_gate_vdd = 1e12*(q_vdd - i_rest_vdd*1.32u)
let q_gate_vout = 1e12*(q_vout - i_rest_vout*1.32u)
let pg_delay = 1e9*(pg_half - p_on_up)
let ng_delay = 1e9*(ng_half - n_on_down)
echo "q_gate_vdd = $&q_gate_vdd"
echo "q_gate_vout = $&q_gate_vout"
echo "pg_delay = $&pg_delay"
echo "ng_delay = $&ng_delay"
.endc
.end
