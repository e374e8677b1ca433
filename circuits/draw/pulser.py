from xschem import Sheet, output_folder

A, S = 'VDDA', 'VSS'
UNIT = '1.45e-6'

sheet = Sheet(output_folder(), 'grid8')
sheet.ports(('io', 'VDDA'), ('io', 'VSS'), ('in', 'REF_A'), ('in', 'PW0'), ('in', 'PW1'), ('in', 'PW2'),
            ('in', 'PW3'), ('in', 'SS_EN'), ('in', 'IB'), ('in', 'VREF'), ('out', 'PULSE'))
sheet.text('MOS junction areas come from the kit subcircuit (as, ad, ps, pd computed from w and ng).', -400, -800)

# RAMP CURRENT
sheet.mos('MB0', 'hv_nmos', 'IB', 'IB', S, S, '4u', '2u', note='IB termination, 20 uA PTAT')
sheet.mos('MB1', 'hv_nmos', 'PB', 'IB', S, S, '4u', '2u', note='20 uA to the PMOS diode')
sheet.mos('MB2', 'hv_pmos', 'PB', 'PB', A, A, '2u', '0.5u', note='PMOS diode, small to keep VC light')
sheet.mos('MC', 'hv_pmos', 'VC', 'PB', A, A, '2u', '0.5u', m=5, note='x5: 100 uA ramp current')
sheet.mos('MR', 'hv_nmos', 'VC', 'RB', S, S, '2u', '0.45u', note='holds the ramp at 0 while REF_A is low')

# TIMING CAPACITOR
sheet.cmim('C0', 'VC', S, '3.8e-6', '3.8e-6', note='sets the PW=0 width with the parasitics')
sheet.cmim('C1', 'VC', 'K0', UNIT, UNIT, note='one LSB, about 43 ps')
for bit in range(1, 4):
    sheet.cmim(f'C{bit + 1}', 'VC', f'K{bit}', UNIT, UNIT, m=2 ** bit, note='binary weight')
sheet.mos('MK0', 'hv_nmos', 'K0', 'PW0', S, S, '0.5u', '0.45u', note='switch RC under 5 ps')
for bit, width in [(1, '1u'), (2, '2u'), (3, '4u')]:
    sheet.mos(f'MK{bit}', 'hv_nmos', f'K{bit}', f'PW{bit}', S, S, width, '0.45u', note='scaled with its capacitor')

# COMPARATOR
sheet.mos('MT', 'hv_nmos', 'CT', 'IB', S, S, '4u', '2u', m=4, note='80 uA tail for speed')
sheet.mos('MA1', 'hv_nmos', 'CD', 'VC', 'CT', S, '4u', '0.45u', note='input pair, short for speed')
sheet.mos('MA2', 'hv_nmos', 'CO', 'VTH', 'CT', S, '4u', '0.45u', note='input pair, short for speed')
sheet.mos('MA3', 'hv_pmos', 'CD', 'CD', A, A, '4u', '0.4u', note='mirror load')
sheet.mos('MA4', 'hv_pmos', 'CO', 'CD', A, A, '4u', '0.4u', note='mirror load')

# REFERENCE AND ENABLE INVERTERS
release = 'RB falls on the sampling edge and releases the ramp'
sheet.mos('MPR', 'hv_pmos', 'RB', 'REF_A', A, A, '2u', '0.4u', note=release)
sheet.mos('MNR', 'hv_nmos', 'RB', 'REF_A', S, S, '1u', '0.45u', note=release)
sheet.mos('MPE', 'hv_pmos', 'ENB', 'SS_EN', A, A, '1u', '0.4u', note='enable, static')
sheet.mos('MNE', 'hv_nmos', 'ENB', 'SS_EN', S, S, '0.5u', '0.45u', note='enable, static')

# PULSE GATE
sheet.mos('MG1', 'hv_pmos', 'G1', 'ENB', A, A, '6u', '0.4u', note='NOR3 pull-up, sets the 0.3 ns start')
sheet.mos('MG2', 'hv_pmos', 'G2', 'RB', 'G1', A, '6u', '0.4u', note='NOR3 pull-up')
sheet.mos('MG3', 'hv_pmos', 'PULSE', 'CO', 'G2', A, '6u', '0.4u', note='NOR3 pull-up')
sheet.mos('MG4', 'hv_nmos', 'PULSE', 'CO', S, S, '3u', '0.45u', note='ends the pulse straight from the comparator')
sheet.mos('MG5', 'hv_nmos', 'PULSE', 'RB', S, S, '1u', '0.45u', note='NOR3')
sheet.mos('MG6', 'hv_nmos', 'PULSE', 'ENB', S, S, '1u', '0.45u', note='NOR3')

# WIRE LOADS
sheet.wire('CW1', 'VC', '3f')
sheet.wire('CW2', 'CO', '2f')
sheet.newrow()

# THRESHOLD
sheet.mos('MTH', 'hv_pmos', 'VTH', 'PB', A, A, '2u', '0.5u', note='IB copy for the threshold')
sheet.res('RTH', 'VTH', S, '1e-6', '256e-6',
          note='IB x RTH, 1.3 V at 27 C. It rises with the ramp current, so tau_pul = C x RTH / 5 is flat over temperature.')
sheet.cmim('CTH', 'VTH', S, '10e-6', '10e-6', note='holds VTH against the comparator kick')

sheet.text('VREF is left unconnected. A VMID threshold made tau_pul fall as 1/T, which the core loop gain does not want,\n'
           'and the port stays for the fixed interface.', -400, -760)

sheet.write('pulser', __file__)
