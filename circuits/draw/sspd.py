from xschem import Sheet, output_folder

A, S = 'VDDA', 'VSS'
SWITCH = dict(w='8e-6', l='0.4e-6', ng=2)
DUMMY = dict(w='4e-6', l='0.4e-6')
HOLD = dict(w='2.6e-6', l='2.6e-6')

sheet = Sheet(output_folder(), 'grid6')
sheet.ports(('io', 'VDDA'), ('io', 'VSS'), ('in', 'IN_P'), ('in', 'IN_N'), ('in', 'CLK'),
            ('out', 'HOLD_P'), ('out', 'HOLD_N'))
sheet.text('MOS junction areas come from the kit subcircuit (as, ad, ps, pd left at 0)', -400, -480)

# DUMMY CLOCK
sheet.mos('P0', 'hv_pmos', 'clk_b', 'CLK', A, A, '4e-6', '0.4e-6',
          note='dummies turn on one gate delay after the switches open')
sheet.mos('N0', 'hv_nmos', 'clk_b', 'CLK', S, S, '2e-6', '0.45e-6', note='inverter pull-down')
sheet.newrow()

# SAMPLERS
sheet.mos('P1', 'hv_pmos', 'HOLD_P', 'CLK', 'IN_P', A, **SWITCH,
          note='8 um: best S-curve slope, wider adds more charge and capacitance than it saves in resistance')
sheet.mos('P2', 'hv_pmos', 'HOLD_P', 'clk_b', 'HOLD_P', A, **DUMMY, note='half-size dummy takes the channel charge')
sheet.cmim('C1', 'HOLD_P', S, **HOLD,
           note='10 fF: the 400 ohm source and this node set the S-curve slope, kT/C stays below 0.4 mV')
sheet.mos('P3', 'hv_pmos', 'HOLD_N', 'CLK', 'IN_N', A, **SWITCH, note='as P1')
sheet.mos('P4', 'hv_pmos', 'HOLD_N', 'clk_b', 'HOLD_N', A, **DUMMY, note='as P2')
sheet.cmim('C2', 'HOLD_N', S, **HOLD, note='as C1')
sheet.newrow()

# WIRE LOADS
for name, net, value in [('C3', 'IN_P', '10f'), ('C4', 'IN_N', '10f'), ('C5', 'HOLD_P', '5f'),
                         ('C6', 'HOLD_N', '5f'), ('C7', 'clk_b', '5f')]:
    sheet.wire(name, net, value)

sheet.write('sspd', __file__)
