CALB switch driver: dead time, gate edges, gate charge and rest current

* rail ramped from 0 V, output held at 1.2 V, each driver supply through an ammeter
vrail rail 0 pwl(0 0 10u {vdd})
rrail rail vdd 1
crail vdd 0 100n
vmvdd vdd vdd_d 0
vout vouts 0 1.2
rout vouts vout 0.1
cout vout 0 4.7u
vmvout vout vout_d 0

* rail levels for the edge measures
vrail10 rail10 0 {0.1*vdd}
vrail50 rail50 0 {0.5*vdd}
vrail90 rail90 0 {0.9*vdd}

* lx held 50 mV above the output through 100 ohm, vin at the generator's 100 mV
vlx lxs 0 1.25
rlx lxs lx 100
vgen gen 0 0.1
rgen gen vin 1
cin vin 0 10u

* converter order: N_ON 1 us, P_ON 300 ns, then N_ON as P_ON falls
vn ns 0 pwl(0 0 12u 0 12.001u {vdd} 13u {vdd} 13.001u 0 13.32u 0 13.321u {vdd} 14.32u {vdd} 14.321u 0)
vp ps 0 pwl(0 0 13.02u 0 13.021u {vdd} 13.32u {vdd} 13.321u 0)
rn ns n_on 1k
rp ps p_on 1k
rd damp 0 1k

* the dead-time node charges slowly and needs the tighter tolerance
.option reltol=1e-4

xdriver vdd_d vout_d 0 n_on p_on damp ng pg dg calb_driver
xpower lx vout vin 0 ng pg dg cs 0 calb_power

.control
save v(ng) v(pg) v(p_on) v(rail10) v(rail50) v(rail90) i(vmvdd) i(vmvout)
tran 1n 25u 0 2n

* pfet gate
meas tran pg_fall_start when v(pg)=1.08 fall=1 td=13.02u
meas tran pg_fall_end when v(pg)=0.12 fall=1 td=13.02u
meas tran pg_rise_start when v(pg)=0.12 rise=1 td=13.32u
meas tran pg_rise_end when v(pg)=1.08 rise=1 td=13.32u
meas tran p_on_up when v(p_on)=v(rail50) rise=1 td=13u
meas tran pg_half when v(pg)=0.6 fall=1 td=13.02u

* nfet gate, falling at the end of the on phase and rising after the dead time
meas tran ng_fall_start when v(ng)=v(rail90) fall=1 td=12.9u
meas tran ng_fall_end when v(ng)=v(rail10) fall=1 td=12.9u
meas tran ng_rise_start when v(ng)=v(rail10) rise=1 td=13.32u
meas tran ng_rise_end when v(ng)=v(rail90) rise=1 td=13.32u

* charge drawn from the output over one pfet cycle, rail current at rest
meas tran q_vout integ i(vmvout) from=13.01u to=13.6u
meas tran i_rest avg i(vmvdd) from=20u to=25u

let dead_pn = 1e9*(ng_rise_start - pg_rise_end)
let pg_rise = 1e9*(pg_rise_end - pg_rise_start)
let pg_fall = 1e9*(pg_fall_end - pg_fall_start)
let ng_rise = 1e9*(ng_rise_end - ng_rise_start)
let ng_fall = 1e9*(ng_fall_end - ng_fall_start)
let pg_delay = 1e9*(pg_half - p_on_up)
let pg_charge = 1e12*q_vout
let vdd_rest = 1e6*i_rest
echo "dead_pn = $&dead_pn"
echo "pg_rise = $&pg_rise"
echo "pg_fall = $&pg_fall"
echo "ng_rise = $&ng_rise"
echo "ng_fall = $&ng_fall"
echo "pg_delay = $&pg_delay"
echo "pg_charge = $&pg_charge"
echo "vdd_rest = $&vdd_rest"
.endc
.end
