from sheet import Sheet, LOADS_LEFT

sheet = Sheet('VSS', LOADS_LEFT)
sheet.port('VDD', 'VSS', 'IB', 'FB', 'VREF', 'EN')

# bias
sheet.nmos('M1', 'IB', 'IB', 'VSS', 'VSS', 1, 4, note='L=4 bias mirror')
sheet.nmos('M2', 'PB', 'IB', 'VSS', 'VSS', 1, 8, note='L=8 halves the bias branch')
sheet.pmos('M3', 'PB', 'PB', 'VDD', 'VDD', 2, 4, note='L=4 bias mirror')

# input pair and hysteresis
sheet.pmos('M4', 'TAIL', 'PB', 'VDD', 'VDD', 8, 4, 2, note='200 nA tail')
sheet.pmos('M5', 'N1', 'FB', 'TAIL', 'VDD', 8, 5, 8, note='W=8 L=5 pair for offset')
sheet.pmos('M6', 'OUT1', 'VREF', 'TAIL', 'VDD', 8, 5, 8, note='matched to M5')
sheet.pmos('M7', 'N1', 'FB', 'HS', 'VDD', 1, 10, 1, note='W=1 L=10 adds 5 mV while EN is high')
sheet.pmos('M8', 'HS', 'ENB', 'TAIL', 'VDD', 1, 0.15, note='hysteresis switch')

# load and second stage
sheet.nmos('M9', 'N1', 'N1', 'VSS', 'VSS', 2, 16, note='L=16 load for offset')
sheet.nmos('M10', 'OUT1', 'N1', 'VSS', 'VSS', 2, 16, note='matched to M9')
sheet.nmos('M11', 'OUT2', 'OUT1', 'VSS', 'VSS', 0.42, 0.5, note='small gate for speed')
sheet.pmos('M12', 'OUT2', 'PB', 'VDD', 'VDD', 2, 4, note='50 nA load')
sheet.nmos('M17', 'OUT1', 'OUT1', 'N1', 'VSS', 0.42, 0.5, model='nfet_01v8_lvt', note='clamp keeps OUT1 near the trip')

# output
sheet.nmos('M13', 'ENB', 'OUT2', 'VSS', 'VSS', 0.42, 1, note='L=1 limits crowbar')
sheet.pmos('M14', 'ENB', 'OUT2', 'VDD', 'VDD', 0.42, 1, note='L=1 limits crowbar')
sheet.nmos('M15', 'EN', 'ENB', 'VSS', 'VSS', 0.42, 0.15, note='output inverter')
sheet.pmos('M16', 'EN', 'ENB', 'VDD', 'VDD', 1, 0.15, note='output inverter')

# wire loads
loads = [('IB', '5f'), ('PB', '5f'), ('TAIL', '3f'), ('FB', '3f'), ('VREF', '3f'), ('N1', '2f'),
         ('OUT1', '2f'), ('HS', '1f'), ('OUT2', '2f'), ('ENB', '2f'), ('EN', '3f')]
for net, value in loads:
    sheet.load(net, value)

sheet.write(__file__)
