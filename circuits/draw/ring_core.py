from xschem import Sheet, output_folder, subcircuit_symbol

folder = output_folder()
HV_N = 'hv_nmos'
NOTE_JUNCTIONS = 'MOS junction areas come from the kit subcircuit, which computes them from w and ng.'

# RING STAGE
sheet = Sheet(folder, 'placed')
sheet.ports(('io', 'VDDA'), ('io', 'VSS'), ('in', 'IN_P'), ('in', 'IN_N'), ('in', 'VGA'), ('in', 'VGL'),
            ('out', 'OUT_P'), ('out', 'OUT_N'))
sheet.res('R1', 'VDDA', 'OUT_P', '3e-6', '4.77e-6', at=(0, -400),
          note='435 ohm rppd parallel to 1 kohm rhigh gives 303 ohm, 0.36 V swing at 1.2 mA')
sheet.res('R2', 'VDDA', 'OUT_N', '3e-6', '4.77e-6', at=(200, -400))
sheet.res('R3', 'VDDA', 'OUT_P', '4e-6', '2.6e-6', model='rhigh', at=(400, -400),
          note='rhigh share falls with temperature and cancels the slower HBTs when hot')
sheet.res('R4', 'VDDA', 'OUT_N', '4e-6', '2.6e-6', model='rhigh', at=(600, -400))
sheet.text('Loads are wide because their mismatch moves the crossings.', 0, -480, 0.2)
for i in range(4):
    first = i == 0
    sheet.npn(f'Q{i + 1}', 'OUT_N', 'IN_P', 'TAIL_A', at=(200 * i, -200),
              note='amplifier pair, 4 instances a side for matching' if first else None)
    sheet.npn(f'Q{i + 5}', 'OUT_P', 'IN_N', 'TAIL_A', at=(200 * i + 1000, -200))
    sheet.npn(f'Q{i + 9}', 'OUT_N', 'OUT_P', 'TAIL_L', at=(200 * i, 0),
              note='latch pair, slows the stage as its share of the tail grows' if first else None)
    sheet.npn(f'Q{i + 13}', 'OUT_P', 'OUT_N', 'TAIL_L', at=(200 * i + 1000, 0))
sheet.mos('M1', HV_N, 'TAIL_A', 'VGA', 'VSS', 'VSS', '5u', '1u', m=20, at=(0, 200),
          note='x5 of the ITUNE_A diode, 1.3 mA peak, long for matching')
sheet.mos('M2', HV_N, 'TAIL_L', 'VGL', 'VSS', 'VSS', '5u', '1u', m=20, at=(400, 200), note='x5 of the ITUNE_L diode')
sheet.text(NOTE_JUNCTIONS, 0, 400, 0.2)
sheet.write('ring_stage', __file__)
subcircuit_symbol(folder, 'ring_stage', ['IN_P', 'IN_N', 'VGA', 'VGL'], ['OUT_P', 'OUT_N'], ['VDDA', 'VSS'])

# PHASE BUFFER
sheet = Sheet(folder, 'placed')
sheet.ports(('io', 'VDDA'), ('io', 'VSS'), ('in', 'IN_P'), ('in', 'IN_N'), ('in', 'VGB'),
            ('out', 'OUT_P'), ('out', 'OUT_N'))
sheet.res('R1', 'VDDA', 'OUT_P', '3e-6', '6.16e-6', at=(0, -400),
          note='555 ohm rppd parallel to 555 ohm rhigh gives 0.33 V swing at 1 mA into a 40 fF lane')
sheet.res('R2', 'VDDA', 'OUT_N', '3e-6', '6.16e-6', at=(200, -400))
sheet.res('R3', 'VDDA', 'OUT_P', '4e-6', '1.32e-6', model='rhigh', at=(400, -400),
          note='rhigh half flattens the swing of the PTAT tail over temperature')
sheet.res('R4', 'VDDA', 'OUT_N', '4e-6', '1.32e-6', model='rhigh', at=(600, -400))
for i in range(4):
    sheet.npn(f'Q{i + 1}', 'OUT_N', 'IN_P', 'TAIL', at=(200 * i, -200),
              note='4 instances a side for a crossing offset under 1 ps' if i == 0 else None)
    sheet.npn(f'Q{i + 5}', 'OUT_P', 'IN_N', 'TAIL', at=(200 * i + 1000, -200))
sheet.mos('M1', HV_N, 'TAIL', 'VGB', 'VSS', 'VSS', '5u', '1u', m=50, at=(0, 200), note='x50 of the IB diode, 1 mA')
sheet.wire('C1', 'OUT_P', '10f', at=(400, 200))
sheet.wire('C2', 'OUT_N', '10f', at=(600, 200))
sheet.text(NOTE_JUNCTIONS, 0, 400, 0.2)
sheet.write('phase_buffer', __file__)
subcircuit_symbol(folder, 'phase_buffer', ['IN_P', 'IN_N', 'VGB'], ['OUT_P', 'OUT_N'], ['VDDA', 'VSS'])

# RING CORE
sheet = Sheet(folder, 'placed')
sheet.ports(('io', 'VDDA'), ('io', 'VSS'), ('in', 'ITUNE_A'), ('in', 'ITUNE_L'), ('in', 'IB'),
            *[('out', f'PH{k}_{side}') for k in range(8) for side in 'PN'], ('out', 'DIV_P'), ('out', 'DIV_N'))

# bias diodes
sheet.mos('M1', HV_N, 'ITUNE_A', 'ITUNE_A', 'VSS', 'VSS', '5u', '1u', m=4, at=(-800, -600),
          note='ITUNE_A diode, stage amplifier tails run at x5')
sheet.mos('M2', HV_N, 'ITUNE_L', 'ITUNE_L', 'VSS', 'VSS', '5u', '1u', m=4, at=(-600, -600),
          note='ITUNE_L diode, stage latch tails run at x5')
sheet.mos('M3', HV_N, 'IB', 'IB', 'VSS', 'VSS', '5u', '1u', at=(-400, -600), note='IB diode, 20 uA PTAT')

# ring
for k in range(4):
    previous = (k - 1) % 4
    inputs = (f'S{previous}_N', f'S{previous}_P') if k == 0 else (f'S{previous}_P', f'S{previous}_N')
    sheet.inst('circuits/ring_stage.sym', f'name=xstage{k}',
               dict(VDDA='VDDA', VSS='VSS', IN_P=inputs[0], IN_N=inputs[1], VGA='ITUNE_A', VGL='ITUNE_L',
                    OUT_P=f'S{k}_P', OUT_N=f'S{k}_N'),
               'the ring closes through the crossed input of stage 0' if k == 0 else None, at=(400 * k, -300))
    sheet.wire(f'C{2 * k + 1}', f'S{k}_P', '20f', at=(400 * k, -100))
    sheet.wire(f'C{2 * k + 2}', f'S{k}_N', '20f', at=(400 * k + 100, -100))

# phase buffers
for k in range(4):
    for j, (plus, minus) in enumerate([(f'S{k}_P', f'S{k}_N'), (f'S{k}_N', f'S{k}_P')]):
        index = k + 4 * j
        sheet.inst('circuits/phase_buffer.sym', f'name=xbuf{index}',
                   dict(VDDA='VDDA', VSS='VSS', IN_P=plus, IN_N=minus, VGB='IB',
                        OUT_P=f'PH{index}_P', OUT_N=f'PH{index}_N'), at=(400 * index, 100))

# divide-by-2 tap on stage 0, dummy taps on stages 1 to 3
for k in range(4):
    plus, minus = ('DIV_P', 'DIV_N') if k == 0 else (f'DUMMY{k}_P', f'DUMMY{k}_N')
    x = 800 * k
    first = k == 0
    sheet.npn(f'Q{4 * k + 1}', minus, f'S{k}_P', f'TAP{k}', at=(x, 500),
              note='two instances a side, a load only whose offset does not reach the phases' if first else None)
    sheet.npn(f'Q{4 * k + 2}', minus, f'S{k}_P', f'TAP{k}', at=(x + 100, 500))
    sheet.npn(f'Q{4 * k + 3}', plus, f'S{k}_N', f'TAP{k}', at=(x + 200, 500))
    sheet.npn(f'Q{4 * k + 4}', plus, f'S{k}_N', f'TAP{k}', at=(x + 300, 500))
    sheet.res(f'R{2 * k + 1}', 'VDDA', plus, '1e-6', '2e-6', at=(x, 300),
              note='about 580 ohm, 0.35 V swing into div2' if first else None)
    sheet.res(f'R{2 * k + 2}', 'VDDA', minus, '1e-6', '2e-6', at=(x + 100, 300))
    sheet.mos(f'M{4 + k}', HV_N, f'TAP{k}', 'IB', 'VSS', 'VSS', '5u', '1u', m=25, at=(x, 700),
              note='x25 of IB, 0.5 mA' if first else None)
    sheet.wire(f'C{9 + 2 * k}', plus, '10f', at=(x + 400, 700))
    sheet.wire(f'C{10 + 2 * k}', minus, '10f', at=(x + 500, 700))
    if k > 0:
        note = '30 fF in place of the div2 input, so the dummy taps load their stages like the tap' if k == 1 else None
        sheet.cmim(f'C{15 + 2 * k}', plus, 'VSS', '4.4e-6', '4.4e-6', note=note, at=(x + 600, 700))
        sheet.cmim(f'C{16 + 2 * k}', minus, 'VSS', '4.4e-6', '4.4e-6', at=(x + 700, 700))
sheet.text('Every stage sees two phase buffers and either the tap or a biased dummy tap.', -800, 900, 0.2)
sheet.text(NOTE_JUNCTIONS, -800, 930, 0.2)
sheet.write('ring_core', __file__)
