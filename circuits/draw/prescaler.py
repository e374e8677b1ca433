from xschem import Sheet, output_folder

A, D, S = 'VDDA', 'VDDD', 'VSS'
LOAD = dict(w='1u', l='7.45u')
LV = dict(l='0.13u')
CLOCK_NOTE = 'clock pair, Nx=1 is ample at 0.16 mA'

sheet = Sheet(output_folder(), 'grid6wide')
sheet.ports(('io', 'VDDA'), ('io', 'VDDD'), ('io', 'VSS'), ('in', 'IN_P'), ('in', 'IN_N'), ('in', 'MC'),
            ('out', 'CLKO'), ('in', 'IB'))
sheet.text('Junction areas of every MOS come from the kit subcircuit (as, ad, ps, pd computed from w and ng).',
           200, 0)


def sink(name, drain, units, note, source=S):
    sheet.mos(name, 'hv_nmos', drain, 'IB', source, S, '2u', '0.5u', m=units, note=note)


# BIAS MIRROR
sink('M1', 'IB', 1, 'unit 2u/0.5u, small drain area on the tails')
sink('M2', 'CKT_P', 5, '5 units: 0.1 mA follower')
sink('M3', 'CKT_N', 5, '5 units: 0.1 mA follower')
sink('M4', 'TA1', 8, '8 units: 0.16 mA latch tail')
sink('M5', 'TA2', 8, '8 units: 0.16 mA latch tail')
sink('M6', 'TB1', 8, '8 units: 0.16 mA latch tail')
sink('M7', 'TB2', 8, '8 units: 0.16 mA latch tail')
sink('M8', 'VREF', 3, '3 units: 60 uA into the reference load')
sink('M9', 'LST_P', 5, '5 units: 0.1 mA, sets the fall slew into the comparator gates')
sink('M10', 'LST_N', 5, '5 units: 0.1 mA level shift')
sink('M11', 'PB', 1, '1 unit: 20 uA into the PMOS mirror')

# CLOCK LEVEL SHIFT
sheet.npn('Q1', A, 'IN_P', 'CKT_P', note='shifts clock one Vbe down')
sheet.npn('Q2', A, 'IN_N', 'CKT_N', note='shifts clock one Vbe down')

# FF A MASTER
# The NOR of QA and QB is merged into the track stage.
sheet.npn('Q3', 'AMT', 'CKT_N', 'TA1', note=CLOCK_NOTE)
sheet.npn('Q4', 'AMH', 'CKT_P', 'TA1', note=CLOCK_NOTE)
sheet.npn('Q5', 'DA_P', 'QA_P', 'AMT', note='NOR input, single-ended against VREF')
sheet.npn('Q6', 'DA_P', 'QB_P', 'AMT', note='NOR input')
sheet.npn('Q7', 'DA_N', 'VREF', 'AMT', note='NOR reference side')
sheet.npn('Q8', 'DA_P', 'DA_N', 'AMH', note='hold pair, Nx=1')
sheet.npn('Q9', 'DA_N', 'DA_P', 'AMH', note='hold pair, Nx=1')
sheet.res('R1', A, 'DA_P', **LOAD, note='2 kohm: 0.32 V swing at 0.16 mA')
sheet.res('R2', A, 'DA_N', **LOAD, note='2 kohm')

# FF A SLAVE
sheet.npn('Q10', 'AST', 'CKT_P', 'TA2', note=CLOCK_NOTE)
sheet.npn('Q11', 'ASH', 'CKT_N', 'TA2', note=CLOCK_NOTE)
sheet.npn('Q12', 'QA_N', 'DA_P', 'AST', note='track pair, Nx=1')
sheet.npn('Q13', 'QA_P', 'DA_N', 'AST', note='track pair, Nx=1')
sheet.npn('Q14', 'QA_N', 'QA_P', 'ASH', note='hold pair, Nx=1')
sheet.npn('Q15', 'QA_P', 'QA_N', 'ASH', note='hold pair, Nx=1')
sheet.res('R3', A, 'QA_P', **LOAD, note='2 kohm')
sheet.res('R4', A, 'QA_N', **LOAD, note='2 kohm')

# FF B MASTER
# QA AND MC is merged into the track stage.
sheet.npn('Q16', 'BMT', 'CKT_N', 'TB1', note=CLOCK_NOTE)
sheet.npn('Q17', 'BMH', 'CKT_P', 'TB1', note=CLOCK_NOTE)
sheet.npn('Q18', 'DB_P', 'QA_N', 'BMT', note='NOR of inverted inputs gives QA AND MC')
sheet.npn('Q19', 'DB_P', 'MCX', 'BMT', note='modulus input, CML level')
sheet.npn('Q20', 'DB_N', 'VREF', 'BMT', note='reference side')
sheet.npn('Q21', 'DB_P', 'DB_N', 'BMH', note='hold pair, Nx=1')
sheet.npn('Q22', 'DB_N', 'DB_P', 'BMH', note='hold pair, Nx=1')
sheet.res('R5', A, 'DB_P', **LOAD, note='2 kohm')
sheet.res('R6', A, 'DB_N', **LOAD, note='2 kohm')

# FF B SLAVE
sheet.npn('Q23', 'BST', 'CKT_P', 'TB2', note=CLOCK_NOTE)
sheet.npn('Q24', 'BSH', 'CKT_N', 'TB2', note=CLOCK_NOTE)
sheet.npn('Q25', 'QB_N', 'DB_P', 'BST', note='track pair, Nx=1')
sheet.npn('Q26', 'QB_P', 'DB_N', 'BST', note='track pair, Nx=1')
sheet.npn('Q27', 'QB_N', 'QB_P', 'BSH', note='hold pair, Nx=1')
sheet.npn('Q28', 'QB_P', 'QB_N', 'BSH', note='hold pair, Nx=1')
sheet.res('R7', A, 'QB_P', **LOAD, note='2 kohm')
sheet.res('R8', A, 'QB_N', **LOAD, note='2 kohm')

# SINGLE-ENDED THRESHOLD
sheet.res('R9', A, 'VREF', '1u', '9.8u', note='2.6 kohm at 60 uA: half the latch swing')
sheet.cmim('C1', A, 'VREF', '8e-6', '8e-6', note='about 0.1 pF: holds VREF against emitter kick')

# MODULUS INPUT
sheet.res('R10', A, 'MCX', **LOAD, note='2 kohm at 0.16 mA: latch swing, fast MCX edge')
sink('M12', 'MCX', 8, '8 units: 0.16 mA switched by MC', source='MCS')
sheet.mos('M13', 'lv_nmos', 'MCS', 'MC', S, S, '4u', **LV, note='switch at ground, full 1.2 V drive')

# QA LEVEL SHIFT
sheet.npn('Q29', A, 'QA_P', 'LSE_P', note='follower, Nx=1')
sheet.npn('Q30', A, 'QA_N', 'LSE_N', note='follower, Nx=1')
sheet.npn('Q31', 'LSE_P', 'LSE_P', 'LST_P', note='diode, second Vbe of shift')
sheet.npn('Q32', 'LSE_N', 'LSE_N', 'LST_N', note='diode, second Vbe of shift')

# PMOS COMPARATOR TO VDDD
sheet.mos('M14', 'hv_pmos', 'PB', 'PB', A, A, '4u', '0.5u', note='PMOS mirror diode, 20 uA')
sheet.mos('M15', 'hv_pmos', 'PT', 'PB', A, A, '4u', '0.5u', m=10, note='10 units: 0.2 mA comparator tail')
sheet.mos('M16', 'hv_pmos', 'NA', 'LST_P', 'PT', 'PT', '16u', '0.45u',
          note='input pair, wide so the 0.32 V input steers most of the tail')
sheet.mos('M17', 'hv_pmos', 'NB', 'LST_N', 'PT', 'PT', '16u', '0.45u', note='input pair')
sheet.mos('M18', 'lv_nmos', 'NA', 'NA', S, S, '2u', **LV, note='diode')
sheet.mos('M19', 'lv_nmos', 'NB', 'NB', S, S, '2u', **LV, note='diode')
sheet.mos('M20', 'lv_nmos', 'X', 'NA', S, S, '2u', **LV, m=2, note='1:2, fast edge on X')
sheet.mos('M21', 'lv_nmos', 'PD', 'NB', S, S, '2u', **LV, note='NB copy into the VDDD mirror')
sheet.mos('M22', 'lv_pmos', 'PD', 'PD', D, D, '4u', **LV, note='diode at VDDD')
sheet.mos('M23', 'lv_pmos', 'X', 'PD', D, D, '4u', **LV, m=2, note='1:2, fast edge on X')

# OUTPUT INVERTER
sheet.mos('M24', 'lv_nmos', 'CLKO', 'X', S, S, '1.5u', **LV, note='weak pull-down, CLKO rises early')
sheet.mos('M25', 'lv_pmos', 'CLKO', 'X', D, D, '4u', **LV, note='strong pull-up for the rising edge the counter uses')

# WIRE LOADS
nets = ['CKT_P', 'CKT_N', 'DA_P', 'DA_N', 'QA_P', 'QA_N', 'DB_P', 'DB_N', 'QB_P', 'QB_N', 'MCX', 'X']
for number, net in enumerate(nets, start=2):
    sheet.wire(f'C{number}', net, '4f')
sheet.wire('C14', 'CLKO', '5f')

sheet.write('prescaler', __file__)
