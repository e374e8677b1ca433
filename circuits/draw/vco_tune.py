from xschem import Sheet, output_folder

UNIT = dict(w='2u', l='2u')
HV_N, HV_P = 'hv_nmos', 'hv_pmos'

sheet = Sheet(output_folder(), 'placed')
sheet.ports(('io', 'VDDA'), ('io', 'VSS'), ('io', 'VTUNE'), ('in', 'BAND0'), ('in', 'BAND1'), ('in', 'BAND2'),
            ('in', 'BAND3'), ('in', 'VT_HOLD'), ('in', 'VMID'), ('in', 'IB'), ('out', 'ITUNE_A'), ('out', 'ITUNE_L'))

# BIAS AND FIXED SHARE
sheet.mos('M1', HV_N, 'IB', 'IB', 'VSS', 'VSS', **UNIT, m=6, at=(0, -600), note='IB diode, one unit sink carries IB/6')
sheet.mos('M2', HV_N, 'SUM_A', 'IB', 'VSS', 'VSS', **UNIT, m=11, at=(200, -600),
          note='11 units always to the amplifier tails, sets band 0')

# BAND DAC
for i in range(4):
    x = 1000 * i
    first = i == 0
    sheet.mos(f'M{3 + i}', HV_N, f'BIT_A{i}', 'IB', 'VSS', 'VSS', **UNIT, m=4 * 2 ** i, at=(x, -300),
              note='4 units a step added to the amplifier tails' if first else None)
    sheet.mos(f'M{7 + i}', HV_N, 'SUM_A', f'BAND{i}', f'BIT_A{i}', 'VSS', '2u', '0.5u', at=(x, -100),
              note='switch' if first else None)
    sheet.mos(f'M{11 + i}', HV_N, f'BIT_L{i}', 'IB', 'VSS', 'VSS', '1.5u', UNIT['l'], m=2 ** i, at=(x + 200, -300),
              note='0.75 unit a step taken from the latch tails' if first else None)
    sheet.mos(f'M{15 + i}', HV_N, 'SUM_L', f'BAND{i}_B', f'BIT_L{i}', 'VSS', '2u', '0.5u', at=(x + 200, -100))
    sheet.mos(f'M{19 + i}', HV_P, f'BAND{i}_B', f'BAND{i}', 'VDDA', 'VDDA', '1u', '0.5u', at=(x + 400, -100),
              note='inverter' if first else None)
    sheet.mos(f'M{23 + i}', HV_N, f'BAND{i}_B', f'BAND{i}', 'VSS', 'VSS', '0.5u', '0.5u', at=(x + 400, 100))

# FINE TUNING PAIR
sheet.mos('M27', HV_N, 'FINE_A', 'IB', 'VSS', 'VSS', **UNIT, m=4, at=(0, 400), note='split tail, 4 units a side')
sheet.mos('M28', HV_N, 'FINE_L', 'IB', 'VSS', 'VSS', **UNIT, m=4, at=(200, 400))
sheet.mos('M29', HV_N, 'SUM_A', 'VTUNE', 'FINE_A', 'VSS', '20u', '1u', at=(0, 200),
          note='VTUNE side feeds the amplifier, so raising VTUNE raises f')
sheet.mos('M30', HV_N, 'SUM_L', 'VMID', 'FINE_L', 'VSS', '20u', '1u', at=(200, 200))
sheet.res('R1', 'FINE_A', 'FINE_L', '0.5e-6', '39e-6', at=(400, 300),
          note='20 kohm, fully steered and so clamped beyond about 0.6 V from VMID')

# OUTPUT MIRRORS
sheet.mos('M31', HV_P, 'SUM_A', 'SUM_A', 'VDDA', 'VDDA', '10u', '1u', m=4, at=(0, 700),
          note='amplifier share, up to 270 uA')
sheet.mos('M32', HV_P, 'ITUNE_A', 'SUM_A', 'VDDA', 'VDDA', '10u', '1u', m=4, at=(200, 700))
sheet.mos('M33', HV_P, 'SUM_L', 'SUM_L', 'VDDA', 'VDDA', '10u', '1u', m=4, at=(400, 700), note='latch share')
sheet.mos('M34', HV_P, 'ITUNE_L', 'SUM_L', 'VDDA', 'VDDA', '10u', '1u', m=4, at=(600, 700))

# VTUNE PRESET SWITCH
sheet.mos('M35', HV_N, 'VTUNE', 'VT_HOLD', 'VMID', 'VSS', '10u', '0.45u', at=(0, 1000),
          note='transmission gate of about 0.7 kohm presets the loop filter to VMID')
sheet.mos('M36', HV_P, 'VTUNE', 'VT_HOLD_B', 'VMID', 'VDDA', '20u', '0.45u', at=(200, 1000))
sheet.mos('M37', HV_P, 'VT_HOLD_B', 'VT_HOLD', 'VDDA', 'VDDA', '1u', '0.5u', at=(400, 1000))
sheet.mos('M38', HV_N, 'VT_HOLD_B', 'VT_HOLD', 'VSS', 'VSS', '0.5u', '0.5u', at=(400, 1200))
sheet.text('MOS junction areas come from the kit subcircuit, which computes them from w and ng.', 0, 1400, 0.2)

sheet.write('vco_tune', __file__)
