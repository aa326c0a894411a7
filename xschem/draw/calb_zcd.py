from sheet import Sheet, LOADS_LEFT

sheet = Sheet('VSS', LOADS_LEFT)
sheet.port('VDD', 'VSS', 'IB', 'LX', 'VOUT', 'ARM', 'ZC', 'LXHI')

# bias from IB
sheet.nmos('M1', 'IB', 'IB', 'VSS', 'VSS', 1, 4, note='L=4 bias mirror')
sheet.nmos('M2', 'PG', 'IB', 'VSS', 'VSS', 1, 4, note='100 nA keeps PG biased')
sheet.nmos('M3', 'PBZ', 'IB', 'VSS', 'VSS', 1, 16, note='L=16 for about 25 nA')
sheet.pmos('M4', 'PBZ', 'PBZ', 'VDD', 'VDD', 1, 4, note='detector bias')
sheet.nmos('M5', 'VG', 'IB', 'VSS', 'VSS', 1, 16, note='vout detector sink')

# common-gate core
sheet.pmos('M6', 'PG', 'PG', 'VOUT', 'VOUT', 120, 1, 24, model='pfet_01v8_lvt', note='lvt pair for headroom, W=120 L=1 for offset')
sheet.pmos('M7', 'DN', 'PG', 'LX', 'LX', 120, 1, 24, model='pfet_01v8_lvt', note='own well on LX')
sheet.pmos('M8', 'NB', 'ARMB', 'VDD', 'VDD', 0.42, 15, note='about 1 uA while armed')
sheet.nmos('M9', 'NB', 'NB', 'VSS', 'VSS', 1, 2, mult=2, note='unit sink, 0.5 uA a unit')
sheet.nmos('M10', 'PG', 'NB', 'VSS', 'VSS', 1, 2, mult=18, note='18 units, L=2 for gain')
sheet.nmos('M11', 'DN', 'NB', 'VSS', 'VSS', 1, 2, mult=19, note='19 units against 18 set a 4 mV early offset')
sheet.cap('C1', 'PG', 'VOUT', 30, 30, note='holds PG on fast LX edges')
sheet.cap('C2', 'PG', 'ARMB', 20, 20, note='0.8 pF pulls PG to its armed level as LX jumps')
sheet.cap('C3', 'NB', 'ARMD', 8, 8, note='0.13 pF steps NB to just under its armed level')
sheet.nmos('M12', 'DN', 'ARMB', 'VSS', 'VSS', 0.42, 0.5, note='holds D low when disarmed')

# vout good and lx low detectors
sheet.pmos('M13', 'VM1', 'VM1', 'VOUT', 'VOUT', 4, 0.5, model='pfet_01v8_lvt', note='lvt drop and M15 track the core')
sheet.pmos('M14', 'VG', 'VSS', 'VM1', 'VOUT', 4, 0.5, model='pfet_01v8_lvt')
sheet.nmos('M15', 'VOKB', 'VG', 'VSS', 'VSS', 1, 1, note='detector input')
sheet.pmos('M16', 'VOKB', 'PBZ', 'VDD', 'VDD', 1, 4, note='25 nA pull-up')
sheet.nmos('M17', 'LN', 'LX', 'VSS', 'VSS', 2, 1, note='trips near 0.3 V')
sheet.pmos('M18', 'LN', 'PBZ', 'VDD', 'VDD', 1, 4, note='25 nA pull-up')

# inverters
sheet.nmos('M19', 'ARMB', 'ARM', 'VSS', 'VSS', 2, 0.15, note='W=2 drives C2')
sheet.pmos('M20', 'ARMB', 'ARM', 'VDD', 'VDD', 4, 0.15)
sheet.nmos('M59', 'ARMD', 'ARMB', 'VSS', 'VSS', 1, 0.15, note='drives C3')
sheet.pmos('M60', 'ARMD', 'ARMB', 'VDD', 'VDD', 2, 0.15)
sheet.nmos('M61', 'NB', 'ARMB', 'VSS', 'VSS', 0.42, 0.5, note='empties NB when disarmed so the C3 step lands the same')
sheet.nmos('M21', 'DB', 'DN', 'VSS', 'VSS', 0.84, 0.15, note='D buffer')
sheet.pmos('M22', 'DB', 'DN', 'VDD', 'VDD', 1, 0.15)
sheet.nmos('M23', 'DD', 'DB', 'VSS', 'VSS', 0.42, 0.15)
sheet.pmos('M24', 'DD', 'DB', 'VDD', 'VDD', 1, 0.15)
sheet.nmos('M25', 'VOK', 'VOKB', 'VSS', 'VSS', 0.42, 1, note='L=1 limits crowbar on slow nodes')
sheet.pmos('M26', 'VOK', 'VOKB', 'VDD', 'VDD', 0.42, 1)
sheet.nmos('M27', 'VOKN', 'VOK', 'VSS', 'VSS', 0.42, 0.15)
sheet.pmos('M28', 'VOKN', 'VOK', 'VDD', 'VDD', 1, 0.15)
sheet.nmos('M29', 'LNB', 'LN', 'VSS', 'VSS', 0.42, 1)
sheet.pmos('M30', 'LNB', 'LN', 'VDD', 'VDD', 0.42, 1)
sheet.nmos('M31', 'LXLOW', 'LNB', 'VSS', 'VSS', 0.42, 0.15)
sheet.pmos('M32', 'LXLOW', 'LNB', 'VDD', 'VDD', 1, 0.15)

# lxhi = arm and d and vok
sheet.nmos('M33', 'LXHIB', 'ARM', 'N1', 'VSS', 1, 0.15, note='nand4')
sheet.nmos('M34', 'N1', 'DD', 'N2', 'VSS', 1, 0.15)
sheet.nmos('M35', 'N2', 'VOK', 'N8', 'VSS', 1, 0.15)
sheet.nmos('M57', 'N8', 'ZCB', 'VSS', 'VSS', 1, 0.15, note='lxhi waits for zc low')
sheet.pmos('M58', 'LXHIB', 'ZCB', 'VDD', 'VDD', 1, 0.15)
sheet.nmos('M55', 'ZCB', 'ZC', 'VSS', 'VSS', 0.42, 0.15)
sheet.pmos('M56', 'ZCB', 'ZC', 'VDD', 'VDD', 1, 0.15)
sheet.pmos('M36', 'LXHIB', 'ARM', 'VDD', 'VDD', 1, 0.15)
sheet.pmos('M37', 'LXHIB', 'DD', 'VDD', 'VDD', 1, 0.15)
sheet.pmos('M38', 'LXHIB', 'VOK', 'VDD', 'VDD', 1, 0.15)
sheet.nmos('M39', 'LXHI', 'LXHIB', 'VSS', 'VSS', 0.84, 0.15, note='output inverter')
sheet.pmos('M40', 'LXHI', 'LXHIB', 'VDD', 'VDD', 2, 0.15)

# zc = arm and (vok and not d or not vok and lx low)
sheet.nmos('M41', 'Y', 'VOK', 'N3', 'VSS', 0.84, 0.15, note='aoi22')
sheet.nmos('M42', 'N3', 'DB', 'VSS', 'VSS', 0.84, 0.15)
sheet.nmos('M43', 'Y', 'VOKN', 'N4', 'VSS', 0.84, 0.15)
sheet.nmos('M44', 'N4', 'LXLOW', 'VSS', 'VSS', 0.84, 0.15)
sheet.pmos('M45', 'N5', 'VOK', 'VDD', 'VDD', 2, 0.15)
sheet.pmos('M46', 'N5', 'DB', 'VDD', 'VDD', 2, 0.15)
sheet.pmos('M47', 'Y', 'VOKN', 'N5', 'VDD', 2, 0.15)
sheet.pmos('M48', 'Y', 'LXLOW', 'N5', 'VDD', 2, 0.15)
sheet.nmos('M49', 'ZC', 'ARMB', 'VSS', 'VSS', 0.84, 0.15, note='nor3 output, lxhi input keeps zc low until lxhi falls')
sheet.nmos('M50', 'ZC', 'Y', 'VSS', 'VSS', 2, 0.15)
sheet.nmos('M53', 'ZC', 'LXHI', 'VSS', 'VSS', 0.84, 0.15)
sheet.pmos('M51', 'N6', 'ARMB', 'VDD', 'VDD', 4, 0.15)
sheet.pmos('M54', 'N7', 'LXHI', 'N6', 'VDD', 4, 0.15)
sheet.pmos('M52', 'ZC', 'Y', 'N7', 'VDD', 4, 0.15)

# wire loads
loads = [('IB', '5f'), ('PBZ', '5f'), ('PG', '5f'), ('DN', '3f'), ('NB', '5f'), ('VG', '2f'),
         ('VM1', '2f'), ('VOKB', '2f'), ('LN', '2f'), ('LX', '10f'), ('VOUT', '10f'), ('ARM', '3f'),
         ('ARMB', '5f'), ('ARMD', '3f'), ('DB', '3f'), ('DD', '3f'), ('VOK', '3f'), ('VOKN', '3f'), ('LNB', '2f'),
         ('LXLOW', '3f'), ('N1', '1f'), ('N2', '1f'), ('LXHIB', '2f'), ('LXHI', '3f'), ('Y', '2f'),
         ('N3', '1f'), ('N4', '1f'), ('N5', '1f'), ('N6', '1f'), ('N7', '1f'), ('N8', '1f'), ('ZCB', '2f'), ('ZC', '3f')]
for net, value in loads:
    sheet.load(net, value)

sheet.write(__file__)
