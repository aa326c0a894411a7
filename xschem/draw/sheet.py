from collections import namedtuple
from pathlib import Path

HEADER = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']

# pin offsets of the kit symbols
PINS = {
    'nfet': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pfet': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
    'res': {'P': (0, -30), 'M': (0, 30), 'B': (-20, 0)},
    'cap': {'c0': (0, -30), 'c1': (0, 30)},
}

KIND = {
    'nfet_01v8': 'nfet', 'nfet_01v8_lvt': 'nfet',
    'pfet_01v8': 'pfet', 'pfet_01v8_lvt': 'pfet', 'pfet_01v8_hvt': 'pfet',
    'res_high_po': 'res', 'cap_mim_m3_1': 'cap',
}

# a loads_top of None places the wire loads below the devices
Layout = namedtuple('Layout', [
    'pitch', 'columns', 'top', 'note', 'port_top', 'port_step',
    'loads_left', 'loads_top', 'load_step', 'load_columns', 'load_skip'])

LOADS_BELOW = Layout(pitch=200, columns=8, top=0, note=(-60, 45), port_top=-400, port_step=50,
                     loads_left=0, loads_top=None, load_step=(150, 100), load_columns=10, load_skip=0)
LOADS_LEFT = Layout(pitch=400, columns=8, top=0, note=(40, 40), port_top=-400, port_step=50,
                    loads_left=-800, loads_top=0, load_step=(0, 100), load_columns=1, load_skip=0)
LOADS_ABOVE = Layout(pitch=320, columns=10, top=300, note=(40, -70), port_top=-1000, port_step=40,
                     loads_left=0, loads_top=-300, load_step=(320, -100), load_columns=10, load_skip=1)


class Sheet:
    def __init__(self, ground, layout, default_load=None):
        self.ground = ground
        self.layout = layout
        self.default_load = default_load
        self.ports = []
        self.items = []
        self.loads = {}
        self.nets = []

    def _net(self, net):
        if net not in self.nets:
            self.nets.append(net)

    def port(self, *names):
        for name in names:
            self.ports.append(name)
            self._net(name)

    def device(self, model, name, pins, note=None, **size):
        assert name not in [item[1] for item in self.items], name
        for net in pins.values():
            self._net(net)
        self.items.append((model, name, pins, note, size))

    def nmos(self, name, d, g, s, b, W, L=0.15, nf=1, mult=1, note=None, model='nfet_01v8'):
        self.device(model, name, dict(D=d, S=s, G=g, B=b), note, W=W, L=L, nf=nf, mult=mult)

    def pmos(self, name, d, g, s, b, W, L=0.15, nf=1, mult=1, note=None, model='pfet_01v8'):
        self.device(model, name, dict(S=s, D=d, G=g, B=b), note, W=W, L=L, nf=nf, mult=mult)

    def res(self, name, p, m, b, W, L, mult=1, note=None):
        self.device('res_high_po', name, dict(P=p, M=m, B=b), note, W=W, L=L, mult=mult)

    def cap(self, name, top, bottom, W, L, note=None):
        self.device('cap_mim_m3_1', name, dict(c0=top, c1=bottom), note, W=W, L=L)

    def text(self, text):
        self.items.append((None, None, None, text, None))

    def load(self, net, value):
        self.loads[net] = value

    def write(self, script):
        script = Path(script).resolve()
        root = script.parents[2]
        layout = self.layout
        body = []
        tops = []
        label = 0

        def pin(x, y, net):
            nonlocal label
            label += 1
            body.append('C {devices/lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}' % (x, y, label, net))

        for index, name in enumerate(self.ports):
            y = layout.port_top + layout.port_step * index
            tops.append(y)
            body.append('C {devices/iopin.sym} -400 %d 0 0 {name=p%d lab=%s}' % (y, index + 1, name))

        # devices
        for index, (model, name, pins, note, size) in enumerate(self.items):
            x = layout.pitch * (index % layout.columns)
            y = layout.top + layout.pitch * (index // layout.columns)
            tops.append(y - 100)
            if model is None:
                body.append('T {%s} %d %d 0 0 0.3 0.3 {}' % (note, x, y))
                continue
            kind = KIND[model]
            if kind in ('nfet', 'pfet'):
                attributes = 'name=%s L=%s W=%s nf=%s mult=%s model=%s spiceprefix=X' % (
                    name, size['L'], size['W'], size.get('nf', 1), size.get('mult', 1), model)
            elif kind == 'res':
                attributes = 'name=%s W=%s L=%s model=%s spiceprefix=X mult=%s' % (
                    name, size['W'], size['L'], model, size.get('mult', 1))
            else:
                attributes = 'name=%s model=%s W=%s L=%s MF=1 spiceprefix=X' % (name, model, size['W'], size['L'])
            body.append('C {sky130_fd_pr/%s.sym} %d %d 0 0 {%s}' % (model, x, y, attributes))
            for pin_name, net in pins.items():
                dx, dy = PINS[kind][pin_name]
                pin(x + dx, y + dy, net)
            if note:
                dx, dy = layout.note
                body.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x + dx, y + dy))

        # wire loads
        if self.default_load is None:
            loads = list(self.loads.items())
        else:
            loads = [(net, self.loads.get(net, self.default_load)) for net in self.nets if net != self.ground]
        top = layout.loads_top
        if top is None:
            rows = -(-len(self.items) // layout.columns)
            top = layout.top + layout.pitch * rows + 200
        for index, (net, value) in enumerate(loads):
            slot = index + layout.load_skip
            x = layout.loads_left + layout.load_step[0] * (slot % layout.load_columns)
            y = top + layout.load_step[1] * (slot // layout.load_columns)
            tops.append(y - 10)
            body.append('C {devices/parax_cap.sym} %d %d 0 0 {name=Cw%d gnd=%s value=%s m=1}' % (
                x, y, index + 1, self.ground, value))
            pin(x, y - 10, net)

        source = script.relative_to(root).as_posix()
        notice = 'T {generated by %s, edit the script and not this file} -400 %d 0 0 0.3 0.3 {}' % (
            source, min(tops) - 200)
        path = script.parent.parent / (script.stem + '.sch')
        path.write_text('\n'.join(HEADER + [notice] + body) + '\n')


def inv(sheet, name, out, gate, vdd, gnd, wp=0.84, wn=0.42, lp=0.15, ln=0.15, note=None, nfp=1, nfn=1):
    sheet.pmos(name + 'p', out, gate, vdd, vdd, W=wp, L=lp, nf=nfp, note=note)
    sheet.nmos(name + 'n', out, gate, gnd, gnd, W=wn, L=ln, nf=nfn)


def nor(sheet, name, out, inputs, vdd, gnd, wp=1.68, wn=0.42, note=None):
    # series pull-up from vdd, first input at the top
    node = vdd
    for index, gate in enumerate(inputs):
        upper = out if index == len(inputs) - 1 else '%s_s%d' % (name, index)
        sheet.pmos('%sp%d' % (name, index), upper, gate, node, vdd, W=wp, note=note if index == 0 else None)
        node = upper
    for index, gate in enumerate(inputs):
        sheet.nmos('%sn%d' % (name, index), out, gate, gnd, gnd, W=wn)


def nand(sheet, name, out, inputs, vdd, gnd, wp=0.84, wn=0.84, note=None):
    for index, gate in enumerate(inputs):
        sheet.pmos('%sp%d' % (name, index), out, gate, vdd, vdd, W=wp, note=note if index == 0 else None)
    node = out
    for index, gate in enumerate(inputs):
        lower = gnd if index == len(inputs) - 1 else '%s_s%d' % (name, index)
        sheet.nmos('%sn%d' % (name, index), node, gate, lower, gnd, W=wn)
        node = lower
