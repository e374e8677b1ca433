from xschem import Sheet, output_folder

A, S = 'VDDA', 'VSS'

sheet = Sheet(output_folder(), 'grid6')
sheet.ports(('io', 'VDDA'), ('io', 'VSS'), ('in', 'HOLD_P'), ('in', 'HOLD_N'), ('in', 'PULSE'), ('in', 'IB'),
            ('io', 'OUT'))
sheet.text('MOS junction areas come from the kit subcircuit (as, ad, ps, pd left at 0)', -400, -480)

# BIAS
sheet.mos('N0', 'hv_nmos', 'IB', 'IB', S, S, '4e-6', '2e-6', m=2, note='IB diode, 2 units of 10 uA')
sheet.mos('N1', 'hv_nmos', 'pcas', 'IB', S, S, '4e-6', '2e-6', m=2, note='20 uA into the PMOS reference')
sheet.mos('P0', 'hv_pmos', 'pgate', 'pgate', A, A, '16e-6', '2e-6', note='wide so the folding sources need 0.2 V')
sheet.res('R2', 'pgate', 'pcas', '1e-6', '58e-6', note='15 k: cascode gate 0.3 V below the source gate')
sheet.newrow()

# INPUT PAIR
sheet.mos('N2', 'hv_nmos', 'src_p', 'IB', S, S, '4e-6', '2e-6', m=2, note='tail 20 uA')
sheet.mos('N3', 'hv_nmos', 'src_n', 'IB', S, S, '4e-6', '2e-6', m=2, note='tail 20 uA')
sheet.mos('N4', 'hv_nmos', 'fold_p', 'HOLD_P', 'src_p', S, '10e-6', '0.5e-6', note='small pair: 13 fF on each hold node')
sheet.mos('N5', 'hv_nmos', 'fold_n', 'HOLD_N', 'src_n', S, '10e-6', '0.5e-6', note='same as N4')
sheet.res('R1', 'src_p', 'src_n', '1e-6', '10e-6', note='R1 sets gm = 2/(R1 + 2/gm_pair), about 150 uS for the core loop gain')
sheet.newrow()

# FOLDED CASCODE
sheet.mos('P1', 'hv_pmos', 'fold_p', 'pgate', A, A, '16e-6', '2e-6', m=2, note='folding source 40 uA')
sheet.mos('P2', 'hv_pmos', 'fold_n', 'pgate', A, A, '16e-6', '2e-6', m=2, note='folding source 40 uA')
sheet.mos('P3', 'hv_pmos', 'mirror', 'pcas', 'fold_p', A, '16e-6', '1e-6',
          note='wide cascode keeps the folding sources in saturation')
sheet.mos('P4', 'hv_pmos', 'x', 'pcas', 'fold_n', A, '16e-6', '1e-6', note='cascode, as P3')
sheet.mos('N6', 'hv_nmos', 'mirror', 'mirror', S, S, '8e-6', '2e-6', note='long mirror for 5 to 35 uA')
sheet.mos('N7', 'hv_nmos', 'x', 'mirror', S, S, '8e-6', '2e-6', note='mirror output, x carries i(HOLD_P) - i(HOLD_N)')
sheet.newrow()

# OUTPUT STEERING
sheet.mos('P5', 'hv_pmos', 'pulse_b', 'PULSE', A, A, '3e-6', '0.45e-6', note='PULSE inverter')
sheet.mos('N8', 'hv_nmos', 'pulse_b', 'PULSE', S, S, '1.5e-6', '0.45e-6', note='PULSE inverter')
sheet.mos('N9', 'hv_nmos', 'OUT', 'PULSE', 'x', S, '1e-6', '0.45e-6',
          note='NMOS half of the gate to OUT, conducts at low VTUNE')
sheet.mos('P6', 'hv_pmos', 'OUT', 'pulse_b', 'x', A, '2e-6', '0.45e-6',
          note='2 um PMOS half carries VTUNE up to 1.7 V at the slow corner')
sheet.mos('N10', 'hv_nmos', 'dump', 'pulse_b', 'x', S, '1e-6', '0.45e-6', note='x to dump between pulses')
sheet.mos('P7', 'hv_pmos', 'dump', 'PULSE', 'x', A, '2e-6', '0.45e-6', note='x to dump between pulses')
sheet.newrow()

# DUMP FOLLOWER
sheet.mos('N11', 'hv_nmos', 'buf_tail', 'IB', S, S, '4e-6', '2e-6', m=5,
          note='follower tail 50 uA, above the largest dumped current')
sheet.mos('N12', 'hv_nmos', 'buf_mid', 'OUT', 'buf_tail', S, '20e-6', '1e-6', note='wide for low Vgs at VTUNE 0.9 V')
sheet.mos('N13', 'hv_nmos', 'dump', 'dump', 'buf_tail', S, '20e-6', '1e-6', note='matched to N12')
sheet.mos('P8', 'hv_pmos', 'buf_mid', 'buf_mid', A, A, '10e-6', '1e-6', note='follower load, 50 uA')
sheet.mos('P9', 'hv_pmos', 'dump', 'buf_mid', A, A, '10e-6', '1e-6', note='follower output')
sheet.cmim('C1', 'dump', S, '11.5e-6', '11.5e-6',
           note='200 fF holds dump when x lands on it, and compensates the follower')
sheet.newrow()

# WIRE LOADS
for name, net, value in [('C2', 'OUT', '10f'), ('C3', 'x', '5f'), ('C4', 'dump', '5f'),
                         ('C5', 'fold_p', '5f'), ('C6', 'fold_n', '5f')]:
    sheet.wire(name, net, value)

sheet.write('gm_cp', __file__)
