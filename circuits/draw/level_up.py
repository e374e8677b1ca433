from xschem import Sheet, output_folder

A, D, S = 'VDDA', 'VDDD', 'VSS'

sheet = Sheet(output_folder(), 'grid8')
sheet.ports(('io', 'VDDA'), ('io', 'VDDD'), ('io', 'VSS'), ('in', 'A'), ('out', 'Y'))
sheet.text('MOS junction areas come from the kit subcircuit (as, ad, ps, pd computed from w and ng).', -400, -800)

# INPUT COMPLEMENT
sheet.mos('MIP', 'lv_pmos', 'AB', 'A', D, D, '2.0u', '0.13u', note='complement for the right side')
sheet.mos('MIN', 'lv_nmos', 'AB', 'A', S, S, '1.0u', '0.13u', note='complement for the right side')

# LATCH
sheet.mos('MN1', 'hv_nmos', 'X', 'A', S, S, '12.0u', '0.45u', note='12u: only 1.14 V of gate drive at slow')
sheet.mos('MN2', 'hv_nmos', 'XB', 'AB', S, S, '12.0u', '0.45u', note='same as MN1')
sheet.mos('MS1', 'hv_pmos', 'U', 'A', A, A, '6.0u', '0.4u', note='gated by the 1.2 V input: weak while MN1 pulls down')
sheet.mos('MS2', 'hv_pmos', 'UB', 'AB', A, A, '6.0u', '0.4u', note='same as MS1')
sheet.mos('MP1', 'hv_pmos', 'X', 'XB', 'U', A, '3.0u', '0.4u', note='latch, half of MS1 in series')
sheet.mos('MP2', 'hv_pmos', 'XB', 'X', 'UB', A, '3.0u', '0.4u', note='latch, half of MS1 in series')

# OUTPUT
sheet.mos('MOP', 'hv_pmos', 'Y', 'X', A, A, '2.0u', '0.4u', note='small, keeps X light')
sheet.mos('MON', 'hv_nmos', 'Y', 'X', S, S, '1.0u', '0.45u', note='small, keeps X light')

# WIRE LOADS
sheet.wire('CW1', 'X', '2f')
sheet.wire('CW2', 'XB', '2f')

sheet.write('level_up', __file__)
