from sheet import Sheet, LOADS_BELOW

core_units = 5
oscillator_units = 45
stack = 12
pmos_unit = dict(W=2, L=8)
nmos_unit = dict(W=3.0, L=2.0)

sheet = Sheet('VSS', LOADS_BELOW)
sheet.port(*'VDD VSS IB_FBC IB_CLC IB_ZCD IB_OSC BIAS_OK'.split())

# core mirror
sheet.device('pfet_01v8_lvt', 'MP1', dict(S='VDD', G='PB', D='NB', B='VDD'), 'lvt W=2 L=8 units, headroom at ss_cold', **pmos_unit)
sheet.device('pfet_01v8_lvt', 'MP2', dict(S='VDD', G='PB', D='PB', B='VDD'), None, **pmos_unit)
sheet.device('nfet_01v8', 'MN1', dict(D='NB', G='NB', S='VSS', B='VSS'), 'W/L=1.5 keeps 100 nA in weak inversion', **nmos_unit)
for i in range(4):
    sheet.device('nfet_01v8', 'MN2%s' % 'abcd'[i], dict(D='PB', G='NB', S='NR', B='VSS'),
                 'K=4, four units of MN1' if i == 0 else None, **nmos_unit)

# core resistor
nodes = ['NR'] + ['NR%d' % (i + 1) for i in range(core_units - 1)] + ['VSS']
for i in range(core_units):
    sheet.device('res_high_po', 'RC%d' % (i + 1), dict(P=nodes[i], M=nodes[i + 1], B='VSS'),
                 '%d units of 0.35x100, shared with calb_clc' % core_units if i == 0 else None, W=0.35, L=100)

# start-up and bias ok
sheet.device('nfet_01v8', 'MST', dict(D='VDD', G='X', S='NB', B='VSS'), 'start-up kick, off once X falls', W=0.42, L=4)
sheet.device('nfet_01v8', 'MNX', dict(D='X', G='NB', S='VSS', B='VSS'), 'core copy pulls X low', **nmos_unit)
sheet.device('cap_mim_m3_1', 'CX', dict(c0='VDD', c1='X'), '1 pF holds X at the rail during the ramp', W=22, L=22)
chain = ['X'] + ['XP%d' % (i + 1) for i in range(stack - 1)] + ['VDD']
for i in range(stack):
    sheet.device('pfet_01v8', 'MPX%d' % (i + 1), dict(D=chain[i], G='VSS', S=chain[i + 1], B='VDD'),
                 '%d in series, about 40 nA pull-up' % stack if i == 0 else None, W=0.42, L=19)
sheet.device('pfet_01v8', 'MPI1', dict(S='VDD', G='X', D='OK1', B='VDD'), 'long L limits crowbar on slow X', W=0.42, L=2)
sheet.device('nfet_01v8', 'MNI1', dict(D='OK1', G='X', S='VSS', B='VSS'), None, W=0.42, L=2)
sheet.device('pfet_01v8', 'MPI2', dict(S='VDD', G='OK1', D='OK2', B='VDD'), None, W=0.84, L=0.15)
sheet.device('nfet_01v8', 'MNI2', dict(D='OK2', G='OK1', S='VSS', B='VSS'), None, W=0.42, L=0.15)
sheet.device('pfet_01v8', 'MPI3', dict(S='VDD', G='OK2', D='BIAS_OK', B='VDD'), None, W=0.84, L=0.15)
sheet.device('nfet_01v8', 'MNI3', dict(D='BIAS_OK', G='OK2', S='VSS', B='VSS'), None, W=0.42, L=0.15)

# block outputs
for i, port in enumerate(['IB_FBC', 'IB_CLC', 'IB_ZCD']):
    sheet.device('pfet_01v8_lvt', 'MPO%d' % (i + 1), dict(S='VDD', G='PB', D=port, B='VDD'),
                 'unit copies, 100 nA each at tt' if i == 0 else None, **pmos_unit)

# oscillator branch, vgs over r
sheet.device('pfet_01v8_lvt', 'MPA', dict(S='VDD', G='PB', D='OB', B='VDD'), 'biases MA', **pmos_unit)
sheet.device('nfet_01v8_lvt', 'MA', dict(D='OB', G='OA', S='VSS', B='VSS'), 'lvt W=0.8 L=0.5, same density as the detector', W=0.8, L=0.5)
sheet.device('nfet_01v8', 'MB', dict(D='IB_OSC', G='OB', S='OA', B='VSS'), 'follower, sinks IB_OSC', W=1, L=1)
sheet.device('cap_mim_m3_1', 'CB', dict(c0='OB', c1='VSS'), 'loop compensation', W=10, L=10)
nodes = ['OA'] + ['OR%d' % (i + 1) for i in range(oscillator_units - 1)] + ['VSS']
for i in range(oscillator_units):
    sheet.device('res_high_po', 'RO%d' % (i + 1), dict(P=nodes[i], M=nodes[i + 1], B='VSS'),
                 '%d units set T_ON with the timing caps' % oscillator_units if i == 0 else None, W=0.35, L=100)

# wire loads
loads = {net: '20f' for net in ['PB', 'NB', 'OB']}
loads.update({net: '5f' for net in ['NR', 'X', 'OK1', 'OK2', 'BIAS_OK', 'IB_FBC', 'IB_CLC', 'IB_ZCD', 'IB_OSC', 'OA']})
for net in sorted(loads):
    sheet.load(net, loads[net])

sheet.write(__file__)
