from sheet import Sheet, LOADS_ABOVE

sheet = Sheet('PGND', LOADS_ABOVE, default_load='20f')
sheet.port(*'LX VOUT VIN PGND NG PG DG CS CSN'.split())

# switches and sense
sheet.nmos('M1', 'LX', 'NG', 'CSN', 'PGND', W=3000, nf=600, note='W=3000 in 5 um fingers for 0.3 ohm, 7.2 pC')
sheet.nmos('M2', 'LX', 'NG', 'CS', 'PGND', W=30, nf=6, note='sense finger, 1/100 of M1')
sheet.res('R1', 'CS', 'CSN', 'PGND', W=5.73, L=2.0, note='about 186 ohm for 10 mV at 39 mA')
sheet.pmos('M3', 'LX', 'PG', 'VOUT', 'VOUT', W=5200, nf=1040, note='W=5200 for 1.4 ohm at -1.2 V, 4.5 pC')
sheet.nmos('M4', 'LX', 'DG', 'VIN', 'PGND', W=1.2, L=0.5, note='about 2 kohm anti-ring switch')

# wire loads
sheet.load('LX', '200f')
sheet.load('VOUT', '100f')
sheet.load('NG', '100f')
sheet.load('PG', '100f')
sheet.load('CS', '10f')
sheet.load('CSN', '50f')
sheet.load('VIN', '20f')
sheet.load('DG', '5f')

sheet.write(__file__)
