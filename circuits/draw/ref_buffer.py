from xschem import Sheet, output_folder

A, D, S = 'VDDA', 'VDDD', 'VSS'

sheet = Sheet(output_folder(), 'grid8')
sheet.ports(('io', 'VDDA'), ('io', 'VDDD'), ('io', 'VSS'), ('in', 'REF'), ('out', 'REF_D'), ('out', 'REF_A'))
sheet.text('MOS junction areas come from the kit subcircuit (as, ad, ps, pd computed from w and ng).', -400, -800)


def inverter(name, supply, source, output, wn, wp, note):
    voltage = 'lv' if supply == D else 'hv'
    sheet.mos(f'MP{name}', f'{voltage}_pmos', output, source, supply, supply, wp,
              '0.13u' if voltage == 'lv' else '0.4u', note=note)
    sheet.mos(f'MN{name}', f'{voltage}_nmos', output, source, S, S, wn,
              '0.13u' if voltage == 'lv' else '0.45u', note=note)


# INPUT AND REF_D
inverter('I1', D, 'REF', 'RB', '2.0u', '4.0u', 'input, about 8 fF on the 50 ohm line')
inverter('I2', D, 'RB', 'RT', '4.0u', '8.0u', 'drives the 16u hv gate of MN1')
inverter('D1', D, 'RB', 'REF_D', '2u', '4u', 'REF_D driver, 20 fF')

# LEVEL SHIFTER
sheet.mos('MN1', 'hv_nmos', 'X', 'RT', S, S, '16.0u', '0.45u', note='16u: only VDDD of gate drive')
sheet.mos('MN2', 'hv_nmos', 'XB', 'RB', S, S, '16.0u', '0.45u', note='same as MN1')
sheet.mos('MS1', 'hv_pmos', 'U', 'RT', A, A, '8.0u', '0.4u', note='input-gated, weak while MN1 pulls down')
sheet.mos('MS2', 'hv_pmos', 'UB', 'RB', A, A, '8.0u', '0.4u', note='same as MS1')
sheet.mos('MP1', 'hv_pmos', 'X', 'XB', 'U', A, '4.0u', '0.4u', note='latch')
sheet.mos('MP2', 'hv_pmos', 'XB', 'X', 'UB', A, '4.0u', '0.4u', note='latch')

# REF_A DRIVER
inverter('A1', A, 'X', 'Y1', '2.0u', '4.0u', 'small, keeps X light')
inverter('A2', A, 'Y1', 'Y2', '8.0u', '20.0u', 'taper x5')
inverter('A3', A, 'Y2', 'REF_A', '20u', '48.0u', 'REF_A driver, 60 fF; wider only adds self-load')

# WIRE LOADS
for name, net, value in [('CW1', 'X', '2f'), ('CW2', 'XB', '2f'), ('CW3', 'RB', '3f'), ('CW4', 'Y2', '3f')]:
    sheet.wire(name, net, value)

sheet.write('ref_buffer', __file__)
