from xschem import Sheet, output_folder

sheet = Sheet(output_folder(), 'grid5')
sheet.ports(('io', 'VDDD'), ('io', 'VSS'), ('in', 'CLK'), ('in', 'P0'), ('in', 'P1'), ('in', 'P2'), ('in', 'S'),
            ('in', 'SYNC'), ('out', 'MC'), ('out', 'FB'))

# STATE
sheet.cell('inv_1', 'x1', dict(Y='run', A='SYNC'), 'SYNC holds every flip-flop at 0')
sheet.cell('dfrbp_1', 'x2', dict(Q='q0', Q_N='q0_n', CLK='CLK', D='d0', RESET_B='run'), 'count bit 0')
sheet.cell('dfrbp_1', 'x3', dict(Q='q1', Q_N='q1_n', CLK='CLK', D='d1', RESET_B='run'), 'count bit 1')
sheet.cell('dfrbp_1', 'x4', dict(Q='q2', Q_N='q2_n', CLK='CLK', D='d2', RESET_B='run'), 'count bit 2')
sheet.cell('dfrbp_1', 'x5', dict(Q='FB', Q_N='fb_n', CLK='CLK', D='fb_next', RESET_B='run'), 'FB straight from a flip-flop')
sheet.cell('dfrbp_1', 'x6', dict(Q='MC', Q_N='mc_n', CLK='CLK', D='mc_next', RESET_B='run'), 'MC straight from a flip-flop')

# NEXT STATE
sheet.cell('nor2_1', 'x7', dict(Y='load', A='q2', B='q1'), 'load P at count 0 or 1')
sheet.cell('mux2_1', 'x8', dict(X='d0', A0='q0_n', A1='P0', S='load'), 'bit 0 next')
sheet.cell('xnor2_1', 'x9', dict(Y='down1', A='q1', B='q0'), 'bit 1 count down')
sheet.cell('mux2_1', 'x10', dict(X='d1', A0='down1', A1='P1', S='load'), 'bit 1 next')
sheet.cell('o21ai_1', 'x11', dict(Y='hold2_n', A1='q1', A2='q0', B1='q2'), 'bit 2 stays while q1 or q0')
sheet.cell('nand2_1', 'x12', dict(Y='load2_n', A='load', B='P2'), 'bit 2 load')
sheet.cell('nand2_1', 'x13', dict(Y='d2', A='hold2_n', B='load2_n'), 'bit 2 next')
sheet.cell('and2_1', 'x14', dict(X='fb_next', A='load', B='q0'), 'terminal count 1')
sheet.cell('and2_1', 'x15', dict(X='mc_next', A='load', B='S'), 'swallow in the first cycle')

# WIRE LOADS
for i, (net, value) in enumerate([('CLK', '6f'), ('run', '4f'), ('load', '2f'), ('q0', '2f'), ('q1', '2f'),
                                  ('q2', '1f'), ('FB', '3f'), ('MC', '3f')]):
    sheet.wire(f'C{i + 10}', net, value)

sheet.write('swallow_counter', __file__)
