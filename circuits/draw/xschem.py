import argparse
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'ihp-sg13g2' / 'libs.tech' / 'xschem'
DEVICES = Path('/usr/local/share/xschem/xschem_library/devices')
HEADER = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
PORT_SYMBOLS = {'in': 'ipin.sym', 'out': 'opin.sym', 'io': 'iopin.sym'}

# LAYOUTS
# Each layout keeps the placement and numbering of the schematics it was first used for, so that
# rerunning a script reproduces its committed schematic exactly.
LAYOUTS = {
    'grid8': dict(ports=(-400, -600, 30), grid=(8, 300, 300), note=(30, -70), label='p', first=0,
                  centre_flip=1, pmos_pins='SGDB'),
    'grid6': dict(ports=(-400, -400, 20), grid=(6, 260, 200), note=(40, 40)),
    'grid5': dict(ports=(-600, -800, 30), grid=(5, 400, 250), note=(-60, -90)),
    'placed': dict(ports=(-1200, -1000, 20), note=(30, 40),
                   mos_keys=('name', 'model', 'spiceprefix', 'w', 'l', 'ng', 'm')),
    'grid6wide': dict(ports=(-200, -400, 20), grid=(6, 320, 240), origin=(200, 200), note=(-60, 45),
                      numbering='separate', pmos_pins='SGDB', wire_props='name={name} m=1 value={value}',
                      mos_keys=('name', 'model', 'spiceprefix', 'w', 'l', 'ng', 'm')),
}
DEFAULTS = dict(grid=(1, 0, 0), origin=(0, 0), label='l', first=1, numbering='shared', centre_flip=0,
                pmos_pins='DGSB', wire_props='name={name} value={value}',
                mos_keys=('name', 'model', 'w', 'l', 'ng', 'm', 'spiceprefix'))


def output_folder():
    parser = argparse.ArgumentParser()
    parser.add_argument('folder', nargs='?', type=Path, default=ROOT / 'circuits')
    folder = parser.parse_args().folder
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def symbol_file(symbol, folder):
    if symbol.startswith('circuits/'):
        return folder / symbol[len('circuits/'):]
    if '/' in symbol:
        return KIT / symbol
    return DEVICES / symbol


def pins(symbol, folder):
    found = {}
    for line in symbol_file(symbol, folder).read_text().splitlines():
        match = re.match(r'B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)', line)
        if match:
            x1, y1, x2, y2 = map(float, match.groups()[:4])
            found[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return found


def properties(values, keys=None):
    return ' '.join(f'{key}={values[key]}' for key in (keys or values))


class Sheet:
    def __init__(self, folder, layout):
        self.folder = folder
        self.lines = list(HEADER)
        settings = dict(DEFAULTS, **LAYOUTS[layout])
        self.port_x, self.port_y, self.port_step = settings['ports']
        self.columns, self.pitch_x, self.pitch_y = settings['grid']
        self.origin_x, self.origin_y = settings['origin']
        self.note_x, self.note_y = settings['note']
        self.label_prefix = settings['label']
        self.first = settings['first']
        self.separate = settings['numbering'] == 'separate'
        self.counts = {}
        self.centre_flip = settings['centre_flip']
        self.pmos_pins = settings['pmos_pins']
        self.mos_keys = settings['mos_keys']
        self.wire_props = settings['wire_props']
        self.port_count = 0
        self.column = 0
        self.row = 0

    # PLACEMENT
    def place(self):
        x = self.origin_x + self.column * self.pitch_x
        y = self.origin_y + self.row * self.pitch_y
        self.column += 1
        if self.column == self.columns:
            self.column, self.row = 0, self.row + 1
        return x, y

    def newrow(self):
        if self.column:
            self.column, self.row = 0, self.row + 1

    def next_name(self, prefix):
        key = prefix if self.separate else None
        self.counts[key] = self.counts.get(key, self.first - 1) + 1
        return f'{prefix}{self.counts[key]}'

    # ELEMENTS
    def ports(self, *ports):
        for kind, net in ports:
            y = self.port_y + self.port_step * self.port_count
            self.port_count += 1
            name = self.next_name('p')
            self.lines.append(f'C {{{PORT_SYMBOLS[kind]}}} {self.port_x:g} {y:g} 0 0 {{name={name} lab={net}}}')

    def text(self, text, x, y, size=0.3):
        self.lines.append(f'T {{{text}}} {x:g} {y:g} 0 0 {size} {size} {{}}')

    def inst(self, symbol, props, nets, note=None, at=None):
        x, y = at if at is not None else self.place()
        positions = pins(symbol, self.folder)
        if set(nets) != set(positions):
            raise SystemExit(f'{symbol}: pins {sorted(positions)}, connected {sorted(nets)}')
        self.lines.append(f'C {{{symbol}}} {x:g} {y:g} 0 0 {{{props}}}')
        for pin, net in nets.items():
            dx, dy = positions[pin]
            flip = 1 if dx > 0 or (dx == 0 and self.centre_flip) else 0
            name = self.next_name(self.label_prefix)
            self.lines.append(f'C {{lab_pin.sym}} {x + dx:g} {y + dy:g} 0 {flip} {{name={name} lab={net}}}')
        if note:
            self.text(note, x + self.note_x, y + self.note_y, 0.2)

    # DEVICES
    def mos(self, name, model, d, g, s, b, w, l, ng=1, m=1, note=None, at=None):
        model = f'sg13_{model}'
        values = dict(name=name, model=model, w=w, l=l, ng=ng, m=m, spiceprefix='X')
        order = self.pmos_pins if model.endswith('pmos') else 'DGSB'
        terminals = dict(D=d, G=g, S=s, B=b)
        self.inst(f'sg13g2_pr/{model}.sym', properties(values, self.mos_keys),
                  {pin: terminals[pin] for pin in order}, note, at)

    def npn(self, name, c, b, e, nx=1, note=None, at=None):
        self.inst('sg13g2_pr/npn13G2.sym', f'name={name} model=npn13G2 spiceprefix=X Nx={nx}',
                  dict(C=c, B=b, E=e, S='VSS'), note, at)

    def res(self, name, plus, minus, w, l, model='rppd', m=1, note=None, at=None):
        self.inst(f'sg13g2_pr/{model}.sym',
                  f'name={name} w={w} l={l} model={model} body=VSS spiceprefix=X b=0 m={m}',
                  dict(P=plus, M=minus), note, at)

    def cmim(self, name, top, bottom, w, l, m=1, note=None, at=None):
        self.inst('sg13g2_pr/cap_cmim.sym', f'name={name} model=cap_cmim w={w} l={l} m={m} spiceprefix=X',
                  dict(c0=top, c1=bottom), note, at)

    def wire(self, name, net, value, at=None):
        self.inst('capa.sym', self.wire_props.format(name=name, value=value), dict(p=net, m='VSS'),
                  'wire estimate', at)

    def cell(self, kind, name, nets, note=None):
        self.inst(f'sg13g2_stdcells/sg13g2_{kind}.sym', f'name={name} VDD=VDDD VSS=VSS prefix=sg13g2_',
                  nets, note)

    # OUTPUT
    def write(self, name, script):
        # The origin line sits 150 above the topmost element, clear of every symbol body.
        points = [line.split('}')[1].split()[:2] for line in self.lines[len(HEADER):]]
        left = min(float(x) for x, _ in points)
        top = min(float(y) for _, y in points)
        source = Path(script).resolve().relative_to(ROOT)
        self.text(f'Written by {source}', left, top - 150)
        (self.folder / f'{name}.sch').write_text('\n'.join(self.lines) + '\n')


def subcircuit_symbol(folder, name, inputs, outputs, inouts, width=160):
    lines = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}',
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             'V {}', 'S {}', 'E {}']
    pins_all = [(pin, 'inout') for pin in inouts] + [(pin, 'in') for pin in inputs] + \
        [(pin, 'out') for pin in outputs]
    half_w, half_h = width / 2, 10 * (len(pins_all) + 1)

    # BODY
    lines.append(f'L 4 -{half_w:g} -{half_h:g} {half_w:g} -{half_h:g} {{}}')
    lines.append(f'L 4 -{half_w:g} {half_h:g} {half_w:g} {half_h:g} {{}}')
    lines.append(f'L 4 -{half_w:g} -{half_h:g} -{half_w:g} {half_h:g} {{}}')
    lines.append(f'L 4 {half_w:g} -{half_h:g} {half_w:g} {half_h:g} {{}}')
    lines.append(f'T {{@symname}} -{half_w - 5:g} -{half_h + 20:g} 0 0 0.2 0.2 {{}}')
    lines.append(f'T {{@name}} -{half_w - 5:g} {half_h + 5:g} 0 0 0.2 0.2 {{}}')

    # PINS
    left = [pin for pin in pins_all if pin[1] != 'out']
    right = [pin for pin in pins_all if pin[1] == 'out']
    for i, (pin, direction) in enumerate(left):
        y = -half_h + 20 * (i + 1)
        lines.append(f'B 5 -{half_w + 2.5:g} {y - 2.5:g} -{half_w - 2.5:g} {y + 2.5:g} {{name={pin} dir={direction}}}')
        lines.append(f'T {{{pin}}} -{half_w - 5:g} {y - 6:g} 0 0 0.15 0.15 {{}}')
    for i, (pin, direction) in enumerate(right):
        y = -half_h + 20 * (i + 1)
        lines.append(f'B 5 {half_w - 2.5:g} {y - 2.5:g} {half_w + 2.5:g} {y + 2.5:g} {{name={pin} dir={direction}}}')
        lines.append(f'T {{{pin}}} {half_w - 5:g} {y - 6:g} 0 1 0.15 0.15 {{}}')
    (folder / f'{name}.sym').write_text('\n'.join(lines) + '\n')
