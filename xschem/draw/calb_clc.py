from sheet import Sheet, LOADS_LEFT

sheet = Sheet('VSS', LOADS_LEFT)
sheet.port('VDD', 'VSS', 'IB', 'CS', 'CSN', 'CLC_ON', 'ILIM')

# bias and reference
sheet.nmos('M1', 'IB', 'IB', 'VSS', 'VSS', 1, 8, note='L=8 bias mirror')
sheet.nmos('M2', 'PB', 'IB', 'VSS', 'VSS', 1, 8, note='100 nA into pfet bias')
sheet.pmos('M3', 'PB', 'PB', 'VDD', 'VDD', 2, 8, note='pfet unit W=2 L=8 for ratio accuracy')
sheet.pmos('M4', 'GC', 'PB', 'VDD', 'VDD', 2, 8, note='100 nA reference branch')
sheet.nmos('M32', 'GC', 'GC', 'G', 'VSS', 4, 0.5, note='cascode bias at 1.6 uA')
sheet.nmos('M5', 'G', 'G', 'CSREF', 'VSS', 4, 4, note='nfet unit W=4 L=4')
sheet.res('R1', 'CSREF', 'CSN', 'VSS', 0.35, 100, note='unit of the bias core resistor')

# extra reference units while on
sheet.nmos('M25', 'GX', 'G', 'CSREF', 'VSS', 4, 4, mult=15, note='15 more units while on')
sheet.nmos('M26', 'G', 'CLC_ON', 'GX', 'VSS', 1, 0.5, note='small switch injects little charge')
sheet.res('R3', 'CSREF', 'RX', 'VSS', 0.35, 100, mult=15, note='15 more units while on')
sheet.nmos('M27', 'RX', 'CLC_ON', 'CSN', 'VSS', 20, 0.5, 4, note='W=20 keeps the drop under 0.1 mV')

# decision input
sheet.nmos('M6', 'X', 'G', 'CS', 'VSS', 4, 4, mult=16, note='16 units against 16')
sheet.nmos('M33', 'DEC', 'GC', 'X', 'VSS', 4, 0.5, note='copy of M32')

# start-up
sheet.pmos('M34', 'K', 'PB', 'VDD', 'VDD', 1, 8, note='about 50 nA start-up detector')
sheet.nmos('M35', 'K', 'G', 'VSS', 'VSS', 4, 4, note='unit at 50 nA releases below the final G')
sheet.nmos('M36', 'VDD', 'K', 'G', 'VSS', 1, 1, note='charges G after the rail ramp')
sheet.pmos('M37', 'J', 'PB', 'VDD', 'VDD', 2, 8, note='unit detects PB settled')
sheet.nmos('M38', 'J', 'IB', 'VSS', 'VSS', 1, 16, note='about 50 nA')
sheet.pmos('M39', 'PD', 'J', 'PB', 'VDD', 1, 1, model='pfet_01v8_lvt', note='lvt pulls PB below 0.7 V once IB flows')
sheet.nmos('M40', 'PD', 'IB', 'VSS', 'VSS', 4, 0.5, note='about 6 uA, none without IB')

# switched mirror units
sheet.pmos('M28', 'SWR', 'PB', 'VDD', 'VDD', 2, 8, mult=10, note='reference units, drain switched')
sheet.pmos('M29', 'GC', 'ONB', 'SWR', 'VDD', 1, 0.5)
sheet.pmos('M30', 'GC', 'PB', 'SWS', 'VDD', 2, 8, mult=5, note='reference units, source switched')
sheet.pmos('M7', 'SWA', 'PB', 'VDD', 'VDD', 2, 8, mult=11, note='decision units, drain switched')
sheet.pmos('M8', 'DEC', 'ONB', 'SWA', 'VDD', 1, 0.5)
sheet.pmos('M15', 'DEC', 'PB', 'SWS', 'VDD', 2, 8, mult=5, note='decision units, source switched')

# second stage
sheet.pmos('M16', 'SWS', 'ONB', 'VDD', 'VDD', 20, 0.5, 4, note='L=0.5 for low leakage when hot')
sheet.res('R2', 'DEC', 'VM', 'VSS', 0.35, 300, note='sets stage gain near 15')
sheet.pmos('M17', 'VM', 'PB', 'SWS', 'VDD', 2, 8, mult=3, note='300 nA VM load')
sheet.pmos('M44', 'SWS', 'PB', 'VDD', 'VDD', 2, 8, note='keeps SWS near VDD between phases to soften the PB step')
sheet.nmos('M18', 'VM', 'VM', 'VSS', 'VSS', 2, 1, note='VM level')
sheet.pmos('M19', 'T2', 'PB', 'SWS', 'VDD', 2, 8, mult=10, note='1 uA tail')
sheet.pmos('M20', 'A2', 'DEC', 'T2', 'VDD', 8, 1, 2, model='pfet_01v8_lvt', note='lvt pair for headroom at 1.62 V')
sheet.pmos('M21', 'OUT2', 'VM', 'T2', 'VDD', 8, 1, 2, model='pfet_01v8_lvt')
sheet.nmos('M22', 'A2', 'A2', 'VSS', 'VSS', 2, 1, note='mirror load')
sheet.nmos('M23', 'OUT2', 'A2', 'VSS', 'VSS', 2, 1)
sheet.nmos('M24', 'OUT2', 'HOLD', 'VSS', 'VSS', 0.42, 0.15, note='holds ILIM low when off and while VM settles')
sheet.pmos('M41', 'HOLD', 'CLC_ON', 'VDD', 'VDD', 0.42, 0.15, note='releases OUT2 30 to 50 ns after CLC_ON')
sheet.nmos('M42', 'HOLD', 'CLC_ON', 'HS', 'VSS', 0.42, 0.15)
sheet.nmos('M43', 'HS', 'IB', 'VSS', 'VSS', 1, 4, note='slow pull-down from IB')

# enable and output
sheet.nmos('M9', 'ONB', 'CLC_ON', 'VSS', 'VSS', 0.42, 0.15, note='enable inverter')
sheet.pmos('M10', 'ONB', 'CLC_ON', 'VDD', 'VDD', 1, 0.15)
sheet.nmos('M11', 'O3', 'OUT2', 'VSS', 'VSS', 2, 1, note='copy of M23 trips at balance')
sheet.pmos('M12', 'O3', 'PB', 'VDD', 'VDD', 2, 8, mult=2, note='200 nA load, no current while O3 is held high')
sheet.pmos('M31', 'O3', 'CLC_ON', 'VDD', 'VDD', 0.42, 0.15, note='holds O3 high when off')
sheet.nmos('M13', 'ILIM', 'O3', 'VSS', 'VSS', 0.84, 0.15, note='output inverter')
sheet.pmos('M14', 'ILIM', 'O3', 'VDD', 'VDD', 2, 0.15)

# wire loads
loads = [('IB', '5f'), ('PB', '20f'), ('G', '20f'), ('GC', '5f'), ('X', '5f'), ('GX', '5f'), ('CSREF', '10f'), ('RX', '5f'),
         ('CS', '5f'), ('CSN', '3f'), ('DEC', '5f'), ('SWS', '5f'), ('VM', '3f'), ('T2', '2f'),
         ('A2', '2f'), ('OUT2', '2f'), ('ONB', '5f'), ('CLC_ON', '3f'), ('O3', '2f'), ('ILIM', '3f'), ('K', '3f'),
         ('HOLD', '5f'), ('HS', '1f'), ('J', '3f'), ('PD', '2f'), ('SWR', '2f'), ('SWA', '2f')]
for net, value in loads:
    sheet.load(net, value)

sheet.write(__file__)
