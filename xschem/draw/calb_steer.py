from sheet import Sheet, LOADS_ABOVE, inv, nor, nand

sheet = Sheet('VSS', LOADS_ABOVE, default_load='1f')
sheet.port(*'VDD VSS EN ZC LXHI ILIM DONE_ON DONE_OFF BIAS_OK RUN_ON RUN_OFF ARM CLC_ON N_ON P_ON DAMP'.split())
vdd, gnd = 'VDD', 'VSS'

sheet.text('gates at minimum size unless noted, for leakage')

# input inversions
inv(sheet, 'MA1', 'en_b', 'EN', vdd, gnd, note='minimum size, low leakage')
inv(sheet, 'MA2', 'bias_ok_b', 'BIAS_OK', vdd, gnd)
inv(sheet, 'MA3', 'done_on_b', 'DONE_ON', vdd, gnd)

# off phase end
nand(sheet, 'MB1', 'off_end_b', ['DONE_OFF', 'ZC', 'p_on_b'], vdd, gnd, note='later of DONE_OFF and zero current')
inv(sheet, 'MB2', 'off_end', 'off_end_b', vdd, gnd)

# phase latch
nor(sheet, 'MC1', 'go_b', ['active_b', 'off_end'], vdd, gnd)
nor(sheet, 'MC2', 'phase_set', ['en_b', 'bias_ok_b', 'go_b', 'phase_reset'], vdd, gnd, note='EN only starts a phase, and a pending reset wins')
nand(sheet, 'MC3', 'limit_b', ['ILIM', 'blank_done'], vdd, gnd)
nand(sheet, 'MC4', 'phase_reset', ['done_on_b', 'limit_b', 'BIAS_OK'], vdd, gnd)
nor(sheet, 'MC5', 'phase', ['phase_reset', 'phase_b'], vdd, gnd, note='on phase latch')
nor(sheet, 'MC6', 'phase_b', ['phase_set', 'phase'], vdd, gnd)

# active latch
nand(sheet, 'MD1', 'idle_b', ['off_end', 'en_b', 'phase_b'], vdd, gnd)
nand(sheet, 'MD2', 'active_reset', ['BIAS_OK', 'idle_b'], vdd, gnd)
nor(sheet, 'MD3', 'active', ['active_reset', 'active_b'], vdd, gnd, note='active latch, low in idle')
nor(sheet, 'MD4', 'active_b', ['phase', 'active'], vdd, gnd)

# non-overlapping run outputs
nor(sheet, 'ME1', 'on_req', ['phase_b', 'RUN_OFF'], vdd, gnd, note='each waits for the other run low')
inv(sheet, 'ME2', 'run_on_b', 'on_req', vdd, gnd, wp=1.68, wn=0.84)
inv(sheet, 'ME3', 'RUN_ON', 'run_on_b', vdd, gnd, wp=2.52, wn=1.26, note='drives 10 fF of reset gates')
nor(sheet, 'ME4', 'off_req', ['phase', 'active_b', 'RUN_ON'], vdd, gnd)
inv(sheet, 'ME5', 'run_off_b', 'off_req', vdd, gnd, wp=1.68, wn=0.84)
inv(sheet, 'ME6', 'RUN_OFF', 'run_off_b', vdd, gnd, wp=2.52, wn=1.26, note='drives 10 fF of reset gates')
nor(sheet, 'ME7', 'N_ON', ['run_on_b', 'bias_ok_b'], vdd, gnd, note='BIAS_OK gates the outputs, also at a low rail')
inv(sheet, 'ME8', 'CLC_ON', 'run_on_b', vdd, gnd)
inv(sheet, 'ME9', 'ARM', 'run_off_b', vdd, gnd)
nor(sheet, 'ME10', 'DAMP', ['active', 'RUN_ON', 'RUN_OFF'], vdd, gnd, note='damping only in idle')

# current-limit blanking
sheet.pmos('MF1', 'blank_top', 'phase_b', vdd, vdd, W=4, note='charges the blanking RC in the on phase')
sheet.res('RF1', 'blank_top', 'blank_rc', gnd, W=0.35, L=128.0, note='RC for 50 to 100 ns of blanking')
sheet.nmos('MF2', 'blank_rc', 'phase_b', gnd, gnd, W=0.84, note='clears the blanking RC within 1 ns')
sheet.cap('CF1', 'blank_rc', gnd, W=22, L=22)
inv(sheet, 'MF3', 'blank_done_b', 'blank_rc', vdd, gnd, wp=2, wn=0.5, lp=1, ln=1, note='L=1 holds the trip near 0.4 VDD')
inv(sheet, 'MF4', 'blank_done', 'blank_done_b', vdd, gnd)

# pfet control
nor(sheet, 'MG1', 'seen', ['run_off_b', 'ZC', 'seen_b'], vdd, gnd, note='LXHI latched until ZC, both as levels')
nor(sheet, 'MG2', 'seen_b', ['LXHI', 'seen'], vdd, gnd)
nand(sheet, 'MG3', 'p_on_b', ['seen', 'timeout_b'], vdd, gnd)
nor(sheet, 'MG4', 'P_ON', ['p_on_b', 'bias_ok_b', 'spent'], vdd, gnd)

# one pfet pulse per off phase
sheet.pmos('MG5', 'closed', 'p_on_b', vdd, vdd, W=0.42, note='charges once P_ON was high')
sheet.nmos('MG6', 'closed', 'run_off_b', gnd, gnd, W=0.42)
sheet.cap('CG1', 'closed', gnd, W=4, L=4, note='held on a capacitor, not a latch, to survive long solver steps')
nand(sheet, 'MG7', 'spend_b', ['closed', 'ZC'], vdd, gnd, note='ZC after the pfet was closed')
sheet.pmos('MG8', 'spent', 'spend_b', vdd, vdd, W=0.42)
sheet.nmos('MG9', 'spent', 'run_off_b', gnd, gnd, W=0.42)
sheet.cap('CG2', 'spent', gnd, W=4, L=4)

# pfet on-time bound
sheet.pmos('MH1', 'timer_top', 'p_on_b', vdd, vdd, W=0.42, note='runs the timer while P_ON is high')
sheet.pmos('MH2', 'timer_s1', gnd, 'timer_top', vdd, W=0.55, L=20, note='four of L=20 starve the charge to about 0.1 uA')
sheet.pmos('MH3', 'timer_s2', gnd, 'timer_s1', vdd, W=0.55, L=20)
sheet.pmos('MH6', 'timer_s3', gnd, 'timer_s2', vdd, W=0.55, L=20)
sheet.pmos('MH7', 'timer', gnd, 'timer_s3', vdd, W=0.55, L=20)
sheet.nmos('MH4', 'timer', 'run_off_b', gnd, gnd, W=0.42, note='clears the timer between off phases')
sheet.cap('CH1', 'timer', gnd, W=33, L=33, note='2.2 pF for about 12 us')
inv(sheet, 'MH5', 'timeout_b', 'timer', vdd, gnd)

# wire loads
sheet.load('RUN_ON', '3f')
sheet.load('RUN_OFF', '3f')
sheet.load('VDD', '20f')

sheet.write(__file__)
