from sheet import Sheet, LOADS_BELOW

unit = dict(W=4, L=2)
cap = dict(W=17, L=17)
loads = {'IB': '20f', 'SD': '2f'}

sheet = Sheet('VSS', LOADS_BELOW)
sheet.port(*'VDD VSS IB RUN_ON RUN_OFF DONE_ON DONE_OFF'.split())

# bias input
for i in range(2):
    sheet.device('cap_mim_m3_1', 'CB%d' % (i + 1), dict(c0='VDD', c1='IB'), 'bypass holds IB against switching kicks' if i == 0 else None, **cap)
sheet.device('pfet_01v8', 'MSD', dict(S='VDD', G='VSS', D='SD', B='VDD'), 'always on, copies the switch drop', W=1, L=0.15)
sheet.device('pfet_01v8_lvt', 'MPD', dict(S='SD', G='IB', D='IB', B='VDD'), 'W=1.15 gives each unit about 3 IB', W=1.15, L=2)


def half(tag, count, caps, dummies):
    run = 'RUN_' + tag
    run_bar = 'RUNB_' + tag
    source = 'S' + tag
    node = 'T' + tag
    sense = 'D' + tag

    sheet.device('pfet_01v8', 'MPR' + tag, dict(S='VDD', G=run, D=run_bar, B='VDD'), None, W=0.84, L=0.15)
    sheet.device('nfet_01v8', 'MNR' + tag, dict(D=run_bar, G=run, S='VSS', B='VSS'), None, W=0.42, L=0.15)
    sheet.device('pfet_01v8', 'MSW' + tag, dict(S='VDD', G=run_bar, D=source, B='VDD'),
                 'W=1 per mirror unit, like MSD' if tag == 'ON' else None, W=count, L=0.15, nf=max(1, count // 4))
    for i in range(count):
        sheet.device('pfet_01v8_lvt', 'MP%s%d' % (tag, i + 1), dict(S=source, G='IB', D=node, B='VDD'),
                     '%d units W=4 L=2, short L turns on fast' % count if i == 0 else None, **unit)
    for i in range(dummies):
        sheet.device('pfet_01v8_lvt', 'MX%s%d' % (tag, i + 1), dict(S=source, G='IB', D=source, B='VDD'),
                     'dummies, both halves switch 8 units' if i == 0 else None, **unit)
    sheet.device('nfet_01v8', 'MRS' + tag, dict(D=node, G=run_bar, S='VSS', B='VSS'), 'reset, clears 14 pF within the off phase' if tag == 'ON' else 'reset', W=1, L=0.15)
    for i in range(caps):
        sheet.device('cap_mim_m3_1', 'C%s%d' % (tag, i + 1), dict(c0=node, c1='VSS'),
                     '%d unit%s of 590 fF' % (caps, 's' if caps > 1 else '') if i == 0 else None, **cap)

    # threshold detector
    sheet.device('nfet_01v8_lvt', 'MD' + tag, dict(D=sense, G=node, S='VSS', B='VSS'),
                 'wide lvt keeps the fast-ramp overdrive small' if tag == 'ON' else 'same detector as the on half', W=8, L=0.5)
    sheet.device('pfet_01v8_lvt', 'ML' + tag, dict(S='VDD', G='IB', D=sense, B='VDD'), 'load near 1 uA, no current while reset' if tag == 'ON' else None, W=4, L=0.5)
    sheet.device('pfet_01v8', 'MPA' + tag, dict(S='VDD', G=sense, D=sense + 'A', B='VDD'), 'skewed high to trip early' if tag == 'ON' else None, W=4, L=0.15)
    sheet.device('nfet_01v8', 'MNA' + tag, dict(D=sense + 'A', G=sense, S='VSS', B='VSS'), None, W=0.42, L=0.15)
    sheet.device('nfet_01v8', 'MFB' + tag, dict(D=sense, G=sense + 'A', S=sense + 'F', B='VSS'), 'snaps the edge, holds DONE until RUN falls' if tag == 'ON' else None, W=1, L=0.15)
    sheet.device('nfet_01v8', 'MFE' + tag, dict(D=sense + 'F', G=run, S='VSS', B='VSS'), None, W=1, L=0.15)
    sheet.device('pfet_01v8', 'MPB' + tag, dict(S='VDD', G=sense + 'A', D=sense + 'B', B='VDD'), 'trips late, after the snap' if tag == 'ON' else None, W=2, L=0.15)
    sheet.device('nfet_01v8', 'MNB' + tag, dict(D=sense + 'B', G=sense + 'A', S='VSS', B='VSS'), None, W=0.42, L=0.5)
    sheet.device('pfet_01v8', 'MPC' + tag, dict(S='VDD', G=sense + 'B', D='DONE_' + tag, B='VDD'), None, W=0.84, L=0.15)
    sheet.device('nfet_01v8', 'MNC' + tag, dict(D='DONE_' + tag, G=sense + 'B', S='VSS', B='VSS'), None, W=0.42, L=0.15)

    loads[node] = '5f'
    for net in (run_bar, source, sense, sense + 'A', sense + 'B', sense + 'F', 'DONE_' + tag):
        loads[net] = '2f'


half('ON', 3, 24, 5)
half('OFF', 8, 1, 0)

# wire loads
for net in sorted(loads):
    sheet.load(net, loads[net])

sheet.write(__file__)
