from xschem import Sheet, output_folder

D, S = 'VDDD', 'VSS'
CAP_SIDES = ['3.68e-6', '5.20e-6', '7.36e-6', '10.41e-6']  # unit cap sides, area doubling per bit
SWITCHES = ['0.5e-6', '1e-6', '2e-6', '4e-6']

sheet = Sheet(output_folder(), 'grid5')
sheet.ports(('io', 'VDDD'), ('io', 'VSS'), ('in', 'UP_RAW'), ('in', 'DN_RAW'), ('in', 'REF'),
            ('in', 'WIN0'), ('in', 'WIN1'), ('in', 'WIN2'), ('in', 'WIN3'), ('out', 'WIDE'), ('out', 'LEAD'))
x, y = sheet.place()
sheet.text('Every MOS takes its junction areas from the kit subcircuit (as, ad, ps, pd left at 0).', x - 60, y, 0.2)

# RAMP
sheet.cell('or2_1', 'x1', dict(X='busy', A='UP_RAW', B='DN_RAW'), 'first edge starts the ramp')
sheet.cell('and2_1', 'x2', dict(X='both', A='UP_RAW', B='DN_RAW'), 'second edge samples it')
sheet.mos('P1', 'lv_pmos', 'ramp', 'busy', D, D, '1e-6', '0.13e-6', note='recharges 250 fF within 2 ns')
sheet.mos('N1', 'lv_nmos', 'tail', 'busy', S, S, '2e-6', '0.13e-6', note='Ron under 5 % of R1')
sheet.res('R1', 'ramp', 'tail', '0.5e-6', '25e-6', note='R1 sets 0.2 ns per code step with Cu')
sheet.cmim('C1', 'ramp', S, '3.13e-6', '3.13e-6', note='C0 sets the 0.5 ns window at code 0')

# WINDOW CODE
for k in range(4):
    sheet.cmim(f'C{k + 2}', 'ramp', f'bit{k}', CAP_SIDES[k], CAP_SIDES[k], note=f'{2 ** k} x Cu')
    sheet.mos(f'N{k + 2}', 'lv_nmos', f'bit{k}', f'WIN{k}', S, S, SWITCHES[k], '0.13e-6',
              note='switch Ron scaled with its cap')

# DECISION
sheet.cell('inv_1', 'x3', dict(Y='late', A='ramp'), 'trips near VDDD/2')
sheet.cell('dfrbp_1', 'x4', dict(Q='wide_edge', Q_N='wide_edge_n', CLK='both', D='late', RESET_B=D),
           'WIDE at the second edge')
sheet.cell('dfrbp_1', 'x5', dict(Q='lead_edge', Q_N='lead_edge_n', CLK='DN_RAW', D='UP_RAW', RESET_B=D),
           'UP_RAW already high at the FB edge')
sheet.cell('dllrq_1', 'x6', dict(Q='WIDE', D='wide_edge', GATE_N='REF', RESET_B=D), 'open while REF is low')
sheet.cell('dllrq_1', 'x7', dict(Q='LEAD', D='lead_edge', GATE_N='REF', RESET_B=D), 'open while REF is low')

# WIRE LOADS
for i, (net, value) in enumerate([('ramp', '2f'), ('both', '1f'), ('busy', '1f'), ('late', '1f'),
                                  ('wide_edge', '1f'), ('lead_edge', '1f'), ('WIDE', '3f'), ('LEAD', '3f')]):
    sheet.wire(f'C{i + 10}', net, value)

sheet.write('window_comp', __file__)
