from xschem import Sheet, output_folder

D, S = 'VDDD', 'VSS'
RAMP_R = dict(w='0.5e-6', l='20e-6')
RAMP_C = dict(w='8.1e-6', l='8.1e-6')

sheet = Sheet(output_folder(), 'grid5')
sheet.ports(('io', 'VDDD'), ('io', 'VSS'), ('in', 'REF'), ('in', 'FB'), ('in', 'SYNC'), ('in', 'DZ_EN'),
            ('out', 'UP'), ('out', 'DN'), ('out', 'UP_RAW'), ('out', 'DN_RAW'))
x, y = sheet.place()
sheet.text('Every MOS takes its junction areas from the kit subcircuit (as, ad, ps, pd left at 0).', x - 60, y, 0.2)

# PHASE-FREQUENCY DETECTOR
sheet.cell('dfrbp_1', 'x1', dict(Q='UP_RAW', Q_N='up_n', CLK='REF', D=D, RESET_B='clear_n'), 'UP flip-flop')
sheet.cell('dfrbp_1', 'x2', dict(Q='DN_RAW', Q_N='dn_n', CLK='FB', D=D, RESET_B='clear_n'), 'DN flip-flop')
sheet.cell('a21oi_1', 'x3', dict(Y='reset_n', A1='UP_RAW', A2='DN_RAW', B1='SYNC'), 'reset on both high or SYNC')
sheet.cell('dlygate4sd1_1', 'x4', dict(X='clear_n', A='reset_n'), 'reset delay so both flip-flops clear')

# UP DEAD ZONE
sheet.mos('P1', 'lv_pmos', 'ramp_up', 'UP_RAW', D, D, '0.5e-6', '0.13e-6', note='0.5u recharges the ramp in about 1 ns')
sheet.mos('N1', 'lv_nmos', 'tail_up', 'UP_RAW', S, S, '2e-6', '0.13e-6', note='2u keeps Ron under 10 % of R1')
sheet.res('R1', 'ramp_up', 'tail_up', **RAMP_R, note='R1 C1 set the dead zone')
sheet.cmim('C1', 'ramp_up', S, **RAMP_C, note='8.1u square gives DZ 1.09 ns at tt')
sheet.cell('and2_1', 'x5', dict(X='block_up', A='ramp_up', B='DZ_EN'), 'blocks UP until the ramp trips')
sheet.cell('nor3_1', 'x6', dict(Y='up_diff', A='up_n', B='DN_RAW', C='block_up'), 'UP_RAW and not DN_RAW')
sheet.cell('buf_2', 'x9', dict(X='UP', A='up_diff'), 'drives the 25 fF level shifter input')

# DN DEAD ZONE
sheet.mos('P2', 'lv_pmos', 'ramp_dn', 'DN_RAW', D, D, '0.5e-6', '0.13e-6', note='0.5u recharges the ramp in about 1 ns')
sheet.mos('N2', 'lv_nmos', 'tail_dn', 'DN_RAW', S, S, '2e-6', '0.13e-6', note='2u keeps Ron under 10 % of R2')
sheet.res('R2', 'ramp_dn', 'tail_dn', **RAMP_R, note='matches R1')
sheet.cmim('C2', 'ramp_dn', S, **RAMP_C, note='matches C1')
sheet.cell('and2_1', 'x7', dict(X='block_dn', A='ramp_dn', B='DZ_EN'), 'blocks DN until the ramp trips')
sheet.cell('nor3_1', 'x8', dict(Y='dn_diff', A='dn_n', B='UP_RAW', C='block_dn'), 'DN_RAW and not UP_RAW')
sheet.cell('buf_2', 'x10', dict(X='DN', A='dn_diff'), 'drives the 25 fF level shifter input')

# WIRE LOADS
for i, (net, value) in enumerate([('UP_RAW', '4f'), ('DN_RAW', '4f'), ('clear_n', '2f'), ('ramp_up', '1f'),
                                  ('ramp_dn', '1f'), ('UP', '2f'), ('DN', '2f')]):
    sheet.wire(f'C{i + 10}', net, value)

sheet.write('pfd', __file__)
