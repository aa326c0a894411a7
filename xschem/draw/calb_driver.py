from sheet import Sheet, LOADS_ABOVE, inv, nor

sheet = Sheet('PGND', LOADS_ABOVE, default_load='2f')
sheet.port(*'VDD VOUT PGND N_ON P_ON DAMP NG PG DG'.split())
vdd, gnd = 'VDD', 'PGND'

# input inverters
inv(sheet, 'MI1', 'n_on_b', 'N_ON', vdd, gnd, note='small input loads the steering gate')
inv(sheet, 'MI2', 'p_on_b', 'P_ON', vdd, gnd, note='small input loads the steering gate')
inv(sheet, 'MI3', 'damp_b', 'DAMP', vdd, gnd, note='small input loads the steering gate')

# dead time before NG
inv(sheet, 'MS1', 'pg_low', 'PG', 'VOUT', gnd, wp=1.68, wn=0.42, ln=0.3, note='high trip point, reads PG near VOUT')
nor(sheet, 'MS2', 'ng_ok', ['pg_low', 'DG'], vdd, gnd, wp=1.68, wn=0.42, note='pfet open and DG low')
inv(sheet, 'MS3', 'ng_wait', 'ng_ok', vdd, gnd)
sheet.pmos('MD1', 'dly_top', 'ng_wait', vdd, vdd, W=0.84, note='charges the dead-time delay')
sheet.res('RD1', 'dly_top', 'ng_go', gnd, W=0.35, L=80, note='dead time 0.69 RC')
sheet.nmos('MD2', 'ng_go', 'ng_wait', gnd, gnd, W=0.84, note='fast reset of the delay')
sheet.cap('CD1', 'ng_go', gnd, W=8, L=8, note='140 fF, with RD1 about 6.5 ns')
inv(sheet, 'MD3', 'ng_go_b', 'ng_go', vdd, gnd)

# nfet gate taper
nor(sheet, 'MN1', 'ng_in', ['ng_go_b', 'n_on_b'], vdd, gnd, wp=1.68, wn=0.42)
inv(sheet, 'MN2', 'ng_1', 'ng_in', vdd, gnd, wp=1.5, wn=0.75, note='taper about 4 per stage')
inv(sheet, 'MN3', 'ng_2', 'ng_1', vdd, gnd, wp=5, wn=2.5)
inv(sheet, 'MN4', 'ng_3', 'ng_2', vdd, gnd, wp=18, wn=9, nfp=2, nfn=2)
inv(sheet, 'MN5', 'NG', 'ng_3', vdd, gnd, wp=64, wn=40, nfp=8, nfn=8, note='drives 3.8 pF of NG in about 1 ns')

# pfet gate taper
nor(sheet, 'MP1', 'pg_close', ['p_on_b', 'NG'], vdd, gnd, wp=1.68, wn=0.84, note='low trip point, waits for NG low')
inv(sheet, 'MP2', 'pg_1', 'pg_close', 'VOUT', gnd, wp=1.5, wn=0.75, note='runs from VOUT so PG holds VOUT without VDD')
inv(sheet, 'MP3', 'pg_2', 'pg_1', 'VOUT', gnd, wp=10, wn=5, nfp=2, nfn=1)
inv(sheet, 'MP4', 'PG', 'pg_2', 'VOUT', gnd, wp=80, wn=40, nfp=10, nfn=8, note='drives 4.7 pF of PG from VOUT')

# anti-ring gate
nor(sheet, 'MG1', 'dg_in', ['damp_b', 'NG'], vdd, gnd, wp=1.68, wn=0.42, note='DG only while NG is low')
inv(sheet, 'MG2', 'dg_1', 'dg_in', vdd, gnd)
inv(sheet, 'MG3', 'DG', 'dg_1', vdd, gnd, wp=1.68, wn=0.84)

# wire loads
sheet.load('NG', '50f')
sheet.load('PG', '50f')
sheet.load('DG', '5f')
sheet.load('VDD', '20f')
sheet.load('VOUT', '20f')
sheet.load('ng_3', '10f')
sheet.load('pg_2', '10f')

sheet.write(__file__)
