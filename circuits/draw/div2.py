from xschem import Sheet, output_folder

A = 'VDDA'
UNIT = dict(w='2u', l='0.5u')
LATCH_LOAD = dict(w='1u', l='1.7u')
BUFFER_LOAD = dict(w='1u', l='1.8u')
LOAD_NOTE = '0.25 V swing at 0.5 mA, keeps hold pair out of saturation'

sheet = Sheet(output_folder(), 'grid6wide')
sheet.ports(('io', 'VDDA'), ('io', 'VSS'), ('in', 'IN_P'), ('in', 'IN_N'), ('out', 'OUT_P'), ('out', 'OUT_N'),
            ('in', 'IB'))
sheet.text('Junction areas of every MOS come from the kit subcircuit (as, ad, ps, pd computed from w and ng).',
           200, 0)

# BIAS MIRROR
sheet.mos('M1', 'hv_nmos', 'IB', 'IB', 'VSS', 'VSS', **UNIT, note='unit 2u/0.5u, small drain area on the tails')
sheet.mos('M2', 'hv_nmos', 'CKT_P', 'IB', 'VSS', 'VSS', **UNIT, m=10, note='10 units: 0.2 mA follower')
sheet.mos('M3', 'hv_nmos', 'CKT_N', 'IB', 'VSS', 'VSS', **UNIT, m=10, note='10 units: 0.2 mA follower')
sheet.mos('M4', 'hv_nmos', 'TM', 'IB', 'VSS', 'VSS', **UNIT, m=25, note='25 units: 0.5 mA latch tail')
sheet.mos('M5', 'hv_nmos', 'TS', 'IB', 'VSS', 'VSS', **UNIT, m=25, note='25 units: 0.5 mA latch tail')
sheet.mos('M6', 'hv_nmos', 'TB', 'IB', 'VSS', 'VSS', **UNIT, m=30, note='30 units: 0.6 mA buffer tail')

# CLOCK LEVEL SHIFT
sheet.npn('Q1', A, 'IN_P', 'CKT_P', note='shifts clock one Vbe down')
sheet.npn('Q2', A, 'IN_N', 'CKT_N', note='shifts clock one Vbe down')

# MASTER LATCH
sheet.npn('Q3', 'MT', 'CKT_N', 'TM', note='clock pair, Vce near 0.9 V')
sheet.npn('Q4', 'MH', 'CKT_P', 'TM', note='clock pair, Nx=1 is ample at 0.5 mA')
sheet.npn('Q5', 'M_N', 'S_N', 'MT', note='track pair, fed back from slave')
sheet.npn('Q6', 'M_P', 'S_P', 'MT', note='track pair, Nx=1')
sheet.npn('Q7', 'M_N', 'M_P', 'MH', note='hold pair, Nx=1')
sheet.npn('Q8', 'M_P', 'M_N', 'MH', note='hold pair, Nx=1')
sheet.res('R1', A, 'M_P', **LATCH_LOAD, note=LOAD_NOTE)
sheet.res('R2', A, 'M_N', **LATCH_LOAD, note=LOAD_NOTE)

# SLAVE LATCH
sheet.npn('Q9', 'ST', 'CKT_P', 'TS', note='clock pair, Nx=1 is ample at 0.5 mA')
sheet.npn('Q10', 'SH', 'CKT_N', 'TS', note='clock pair, Nx=1 is ample at 0.5 mA')
sheet.npn('Q11', 'S_N', 'M_P', 'ST', note='track pair, Nx=1')
sheet.npn('Q12', 'S_P', 'M_N', 'ST', note='track pair, Nx=1')
sheet.npn('Q13', 'S_N', 'S_P', 'SH', note='hold pair, Nx=1')
sheet.npn('Q14', 'S_P', 'S_N', 'SH', note='hold pair, Nx=1')
sheet.res('R3', A, 'S_P', **LATCH_LOAD, note=LOAD_NOTE)
sheet.res('R4', A, 'S_N', **LATCH_LOAD, note=LOAD_NOTE)

# OUTPUT BUFFER
sheet.npn('Q15', 'OUT_N', 'S_P', 'TB', note='isolates latch from sampler kickback')
sheet.npn('Q16', 'OUT_P', 'S_N', 'TB', note='buffer pair')
sheet.res('R5', A, 'OUT_P', **BUFFER_LOAD, note='0.36 V swing at 0.6 mA into 70 fF')
sheet.res('R6', A, 'OUT_N', **BUFFER_LOAD, note='0.36 V swing at 0.6 mA into 70 fF')

# WIRE LOADS
for number, net in enumerate(['CKT_P', 'CKT_N', 'M_P', 'M_N', 'S_P', 'S_N'], start=1):
    sheet.wire(f'C{number}', net, '4f')
sheet.wire('C7', 'OUT_P', '10f')
sheet.wire('C8', 'OUT_N', '10f')

sheet.write('div2', __file__)
