from xschem import Sheet, output_folder

A, S = 'VDDA', 'VSS'
CORE = dict(w='24u', l='3u', ng=4)
OUTPUTS = ['IB_RING', 'IB_VT', 'IB_DIV', 'IB_PRE', 'IB_FCP', 'IB_PUL', 'IB_GM', 'IB_MON']

sheet = Sheet(output_folder(), 'grid8')
sheet.ports(('io', 'VDDA'), ('io', 'VSS'), ('in', 'PD'), *[('out', net) for net in OUTPUTS],
            ('out', 'VMID'), ('out', 'VTH_HI'), ('out', 'VTH_LO'))
sheet.text('MOS junction areas come from the kit subcircuit (as, ad, ps, pd computed from w and ng).', -400, -800)

# PTAT CORE
sheet.mos('MP1', 'hv_pmos', 'PG', 'PG', A, A, **CORE, note='mirror diode, L=3u for matching')
sheet.mos('MN1', 'hv_nmos', 'PG', 'NG', 'QE8', S, '24u', '6u', ng=4, note='offset adds to dVbe, large area')
sheet.npn('Q2A', 'QE8', 'QE8', 'RE', nx=4, note='half of the x8 side')
sheet.npn('Q2B', 'QE8', 'QE8', 'RE', nx=4, note='half of the x8 side')
sheet.res('R1', 'RE', S, '1e-6', '10.27e-6', note='dVbe/R1 sets 20 uA')
sheet.mos('MP2', 'hv_pmos', 'NG', 'PG', A, A, **CORE, note='same as MP1, 1:1 core')
sheet.mos('MN2', 'hv_nmos', 'NG', 'NG', 'QE1', S, '24u', '6u', ng=4, note='L=6u: Vds change must not shift Vgs')
sheet.npn('Q1', 'QE1', 'QE1', S, note='unit side')

# START-UP AND POWER-DOWN
sheet.mos('MSU', 'hv_pmos', 'ST', 'PD', A, A, '0.3u', '20u', note='weak pull-up, about 1 uA')
sheet.mos('MSD', 'hv_nmos', 'ST', 'NG', S, S, '1u', '1u', note='releases start-up once NG is up')
sheet.mos('MST', 'hv_nmos', 'PG', 'ST', S, S, '1u', '0.5u', note='kick current into the core')
sheet.mos('MSP', 'hv_nmos', 'ST', 'PD', S, S, '1u', '0.5u', note='start-up held off in power-down')
sheet.mos('MIP', 'hv_pmos', 'PDB', 'PD', A, A, '1u', '0.5u', note='PD inverter')
sheet.mos('MIN', 'hv_nmos', 'PDB', 'PD', S, S, '0.5u', '0.5u', note='PD inverter')
sheet.mos('MPD', 'hv_pmos', 'PG', 'PDB', A, A, '2u', '0.5u', note='power-down: mirrors off')
sheet.mos('MND', 'hv_nmos', 'NG', 'PD', S, S, '1u', '0.5u', note='power-down: NG to ground')

# CURRENT OUTPUTS
for i, net in enumerate(OUTPUTS):
    note = '20 uA out, same as MP1, L=3u for 0.5 % compliance' if i == 0 else 'same as MO0'
    sheet.mos(f'MO{i}', 'hv_pmos', net, 'PG', A, A, **CORE, note=note)

# REFERENCE BRANCH
sheet.mos('MR', 'hv_pmos', 'VTH_HI', 'PG', A, A, **CORE, m=2, note='40 uA into the reference branch')
sheet.res('R2', 'VTH_HI', 'RX', '0.5e-6', '26.8e-6', note='PTAT share cancels Vbe slope')
sheet.npn('Q3', 'RX', 'RB', S, note='Vbe multiplier, gain 1.76')
sheet.res('RA', 'RX', 'RB', '1e-6', '107.0e-6', model='rhigh', note='Vbe multiplier')
sheet.res('RB', 'RB', S, '1e-6', '140.0e-6', model='rhigh', note='ratio with RA, about 4 uA')
sheet.res('RD1', 'VTH_HI', 'TM', '1e-6', '33.0e-6', model='rhigh', note='threshold ladder')
sheet.res('RD2', 'TM', 'VTH_LO', '1e-6', '33.0e-6', model='rhigh', note='same as RD1')
sheet.res('RD3', 'VTH_LO', S, '1e-6', '62.5e-6', model='rhigh', note='0.85 V tap')

# VMID BUFFER
sheet.mos('MPB', 'hv_pmos', 'NB', 'PG', A, A, **CORE, m=2, note='40 uA buffer tail')
sheet.mos('MB', 'hv_nmos', 'NB', 'NB', S, S, '8u', '2u', note='tail mirror diode')
sheet.mos('MT', 'hv_nmos', 'TAIL', 'NB', S, S, '8u', '2u', note='same as MB')
sheet.mos('MA1', 'hv_nmos', 'LA', 'TM', 'TAIL', S, '10u', '1u', ng=2, note='input pair, offset about 2 mV')
sheet.mos('MA2', 'hv_nmos', 'LB', 'VMID', 'TAIL', S, '10u', '1u', ng=2, note='same as MA1')
sheet.mos('ML1', 'hv_pmos', 'LA', 'LA', A, A, '6u', '1u', note='load diode')
sheet.mos('ML2', 'hv_pmos', 'LB', 'LB', A, A, '6u', '1u', note='load diode')
sheet.mos('MUP', 'hv_pmos', 'VMID', 'LA', A, A, '6u', '1u', m=6, note='x6: sources 240 uA into the preset')
sheet.mos('MX', 'hv_pmos', 'NX', 'LB', A, A, '6u', '1u', note='same as ML2')
sheet.mos('MXN', 'hv_nmos', 'NX', 'NX', S, S, '3u', '1u', note='sink mirror diode')
sheet.mos('MDN', 'hv_nmos', 'VMID', 'NX', S, S, '3u', '1u', m=6, note='x6: sinks 240 uA from the preset')
sheet.mos('MVP', 'hv_nmos', 'VMID', 'PD', S, S, '1u', '0.5u', note='VMID to 0 in power-down')
sheet.cmim('CM', 'VMID', S, '20e-6', '20e-6', note='output pole when the preset switch is open')

# WIRE LOADS
for name, net, value in [('CW1', 'PG', '60f'), ('CW2', 'NG', '10f'), ('CW3', 'VTH_HI', '10f'),
                         ('CW4', 'VMID', '30f'), ('CW5', 'LA', '10f')]:
    sheet.wire(name, net, value)

sheet.write('bias', __file__)
