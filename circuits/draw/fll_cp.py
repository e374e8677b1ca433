from xschem import Sheet, output_folder

A, S = 'VDDA', 'VSS'

sheet = Sheet(output_folder(), 'grid6')
sheet.ports(('io', 'VDDA'), ('io', 'VSS'), ('in', 'UP'), ('in', 'DN'), ('in', 'EN'), ('in', 'IB'), ('io', 'OUT'))
sheet.text('MOS junction areas come from the kit subcircuit (as, ad, ps, pd left at 0)', -400, -480)

# REFERENCE BRANCHES
sheet.mos('N0', 'hv_nmos', 'IB', 'IB', 'n_rep0', S, '4e-6', '1e-6', m=2, note='IB diode, 2 units of 10 uA')
sheet.mos('N1', 'hv_nmos', 'n_rep0', A, S, S, '0.73e-6', '0.45e-6', note='on-resistance copy of N9 in the reference leg')
sheet.mos('N2', 'hv_nmos', 'p_bias', 'IB', 'n_rep1', S, '4e-6', '1e-6', m=2, note='20 uA into the PMOS reference')
sheet.mos('N3', 'hv_nmos', 'n_rep1', A, S, S, '0.73e-6', '0.45e-6', note='same copy for the PMOS reference mirror')
sheet.mos('P0', 'hv_pmos', 'p_bias', 'p_bias', 'p_rep', A, '6e-6', '0.5e-6', m=2, note='PMOS reference, 2 units of 10 uA')
sheet.mos('P1', 'hv_pmos', 'p_rep', S, A, A, '2.3e-6', '0.4e-6', note='on-resistance copy of P3 in the reference leg')
sheet.newrow()

# OUTPUT STAGE
sheet.mos('P2', 'hv_pmos', 'OUT', 'p_bias', 'p_source', A, '6e-6', '0.5e-6', m=64,
          note='64 units: 0.55 mA up in a pulse, 0.63 mA static')
sheet.mos('P3', 'hv_pmos', 'p_source', 'up_b', A, A, '64e-6', '0.4e-6', note='source switch, about 60 mV drop')
sheet.mos('N8', 'hv_nmos', 'OUT', 'IB', 'n_source', S, '4e-6', '1e-6', m=67, note='67 units: 0.55 mA down in a pulse')
sheet.mos('N9', 'hv_nmos', 'n_source', 'dn_on', S, S, '20e-6', '0.45e-6', note='source switch, about 60 mV drop')
sheet.cmim('C1', A, 'p_bias', '36.5e-6', '36.5e-6', note='2 pF holds the PMOS gate line when P2 turns on')
sheet.cmim('C2', 'IB', S, '36.5e-6', '36.5e-6', note='2 pF holds the NMOS gate line when N8 turns on')
sheet.newrow()

# ENABLE GATING
sheet.mos('P4', 'hv_pmos', 'up_nand', 'UP', A, A, '2e-6', '0.4e-6',
          note='NAND(UP, EN), sized to pass 0.3 ns pulses at the slow corner')
sheet.mos('P5', 'hv_pmos', 'up_nand', 'EN', A, A, '2e-6', '0.4e-6', note='EN input of the UP gate')
sheet.mos('N4', 'hv_nmos', 'up_nand', 'UP', 'up_mid', S, '2e-6', '0.45e-6', note='series pair as wide as the pull-ups')
sheet.mos('N5', 'hv_nmos', 'up_mid', 'EN', S, S, '2e-6', '0.45e-6', note='EN input, series pair')
sheet.mos('P9', 'hv_pmos', 'up_on', 'up_nand', A, A, '6e-6', '0.4e-6', note='two inverters drive the 64 um P3 gate')
sheet.mos('N11', 'hv_nmos', 'up_on', 'up_nand', S, S, '3e-6', '0.45e-6', note='first buffer stage')
sheet.newrow()
sheet.mos('P10', 'hv_pmos', 'up_b', 'up_on', A, A, '16e-6', '0.4e-6', note='P3 gate driver')
sheet.mos('N12', 'hv_nmos', 'up_b', 'up_on', S, S, '8e-6', '0.45e-6', note='pulls P3 on quickly')
sheet.mos('P6', 'hv_pmos', 'dn_b', 'DN', A, A, '2e-6', '0.4e-6', note='NAND(DN, EN)')
sheet.mos('P7', 'hv_pmos', 'dn_b', 'EN', A, A, '2e-6', '0.4e-6', note='EN input of the DN gate')
sheet.mos('N6', 'hv_nmos', 'dn_b', 'DN', 'dn_mid', S, '2e-6', '0.45e-6', note='series pair as wide as the pull-ups')
sheet.mos('N7', 'hv_nmos', 'dn_mid', 'EN', S, S, '2e-6', '0.45e-6', note='EN input, series pair')
sheet.newrow()
sheet.mos('P8', 'hv_pmos', 'dn_on', 'dn_b', A, A, '8e-6', '0.4e-6', note='N9 gate driver')
sheet.mos('N10', 'hv_nmos', 'dn_on', 'dn_b', S, S, '4e-6', '0.45e-6', note='N9 gate driver pull-down')
sheet.newrow()

# WIRE LOADS
for name, net, value in [('C3', 'OUT', '20f'), ('C4', 'p_source', '10f'), ('C5', 'n_source', '10f'),
                         ('C6', 'p_bias', '10f'), ('C7', 'IB', '10f'), ('C8', 'up_b', '10f'), ('C9', 'dn_on', '10f')]:
    sheet.wire(name, net, value)

sheet.write('fll_cp', __file__)
