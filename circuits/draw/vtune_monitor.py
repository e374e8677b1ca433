from xschem import Sheet, output_folder

A, D, S = 'VDDA', 'VDDD', 'VSS'
PAIR = dict(w='4u', l='1u')

sheet = Sheet(output_folder(), 'grid8')
sheet.ports(('io', 'VDDA'), ('io', 'VDDD'), ('io', 'VSS'), ('in', 'VTUNE'), ('in', 'VTH_HI'), ('in', 'VTH_LO'),
            ('out', 'VT_HIGH'), ('out', 'VT_LOW'), ('in', 'IB'))
sheet.text('MOS junction areas come from the kit subcircuit (as, ad, ps, pd computed from w and ng).', -400, -800)

# BIAS
sheet.mos('MB0', 'hv_nmos', 'IB', 'IB', S, S, '4u', '2u', note='IB termination, 20 uA')
sheet.mos('MB1', 'hv_nmos', 'PB', 'IB', S, S, '4u', '2u', note='20 uA for the PMOS rail')
sheet.mos('MB2', 'hv_pmos', 'PB', 'PB', A, A, '8u', '2u', note='PMOS bias diode')

# HIGH COMPARATOR
# An NMOS pair is used because its inputs sit near 1.75 V.
sheet.mos('MHT', 'hv_nmos', 'HT', 'IB', S, S, '4u', '2u', note='tail 20 uA')
sheet.mos('MH1', 'hv_nmos', 'HD', 'VTUNE', 'HT', S, **PAIR, note='input pair')
sheet.mos('MH2', 'hv_nmos', 'HO', 'VTH_HI', 'HT', S, **PAIR, note='input pair')
sheet.mos('MH3', 'hv_pmos', 'HD', 'HD', A, A, '4u', '1u', note='mirror load')
sheet.mos('MH4', 'hv_pmos', 'HO', 'HD', A, A, '4u', '1u', note='mirror load')
sheet.mos('MH5', 'hv_pmos', 'HN', 'HO', A, A, '4u', '1u', note='gain stage, same density as MH3 for zero offset')
sheet.mos('MH6', 'hv_nmos', 'HN', 'IB', S, S, '2u', '2u', note='10 uA load')
sheet.mos('MH7', 'hv_pmos', 'HH', 'PB', A, A, '0.45u', '2u', note='about 1 uA: 22 mV of hysteresis')
sheet.mos('MH8', 'hv_pmos', 'HO', 'HN', 'HH', A, '1u', '0.4u', note='on while VT_HIGH is asserted')
sheet.mos('MH9', 'hv_pmos', 'VT_HIGH', 'HN', D, D, '2u', '0.4u', note='hv inverter on VDDD shifts down')
sheet.mos('MH10', 'hv_nmos', 'VT_HIGH', 'HN', S, S, '1u', '0.45u', note='hv inverter on VDDD shifts down')

# LOW COMPARATOR
# A PMOS pair is used because its inputs sit near 0.85 V.
sheet.mos('MLT', 'hv_pmos', 'LT', 'PB', A, A, '8u', '2u', note='tail 20 uA')
sheet.mos('ML1', 'hv_pmos', 'LO', 'VTUNE', 'LT', 'LT', '8u', '1u', note='input pair, bulk to source')
sheet.mos('ML2', 'hv_pmos', 'LD', 'VTH_LO', 'LT', 'LT', '8u', '1u', note='input pair, bulk to source')
sheet.mos('ML3', 'hv_nmos', 'LD', 'LD', S, S, '2u', '1u', note='mirror load')
sheet.mos('ML4', 'hv_nmos', 'LO', 'LD', S, S, '2u', '1u', note='mirror load')
sheet.mos('ML5', 'hv_nmos', 'LN', 'LO', S, S, '2u', '1u', note='gain stage, same density as ML3 for zero offset')
sheet.mos('ML6', 'hv_pmos', 'LN', 'PB', A, A, '4u', '2u', note='10 uA load')
sheet.mos('ML7', 'hv_pmos', 'LH', 'PB', A, A, '0.35u', '2u', note='about 1 uA: 22 mV of hysteresis')
sheet.mos('ML8', 'hv_pmos', 'LO', 'LN', 'LH', A, '1u', '0.4u', note='on while VT_LOW is asserted')
sheet.mos('ML9', 'hv_pmos', 'VT_LOW', 'LN', D, D, '2u', '0.4u', note='hv inverter on VDDD shifts down')
sheet.mos('ML10', 'hv_nmos', 'VT_LOW', 'LN', S, S, '1u', '0.45u', note='hv inverter on VDDD shifts down')

# WIRE LOADS
sheet.wire('CW1', 'HO', '3f')
sheet.wire('CW2', 'LO', '3f')

sheet.write('vtune_monitor', __file__)
