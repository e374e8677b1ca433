from xschem import Sheet, output_folder

sheet = Sheet(output_folder(), 'grid6')
sheet.ports(('io', 'VTUNE'), ('io', 'VSS'))

sheet.res('R1', 'VTUNE', 'zero', '2e-6', '19.8e-6', note='R1 2.58 k puts fz near 1.5 MHz', at=(0, 0))
sheet.cmim('C1', 'zero', 'VSS', '40.8e-6', '40.8e-6', m=16, note='C1 40 pF as 16 units of C2', at=(0, 200))
sheet.cmim('C2', 'VTUNE', 'VSS', '40.8e-6', '40.8e-6', note='C2 = C1/16 = 2.5 pF puts fp near 26 MHz', at=(300, 0))
sheet.wire('C3', 'VTUNE', '30f', at=(600, 0))
sheet.wire('C4', 'zero', '10f', at=(600, 200))

sheet.write('loop_filter', __file__)
