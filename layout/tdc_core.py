#!/usr/bin/env python3
import os
import sys

KIT = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'python')
sys.path += [KIT, os.path.join(KIT, 'pycell4klayout-api', 'source', 'python')]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'pSD': (14, 0), 'NWell': (31, 0),
    'Metal1': (8, 0), 'Metal1.pin': (8, 2), 'Metal2': (10, 0), 'Metal2.pin': (10, 2),
    'Metal3': (30, 0), 'Metal3.pin': (30, 2), 'Metal4': (50, 0), 'Metal4.pin': (50, 2),
    'Metal5': (67, 0), 'TopMetal1': (126, 0), 'MIM': (36, 0),
}

# row cell geometry (um)
GATE_COLUMN = 0.29      # gate contact centre, left of the device's diffusion
DEVICE_GAP = 0.7        # diffusion to diffusion, holds the next gate contact
CAP_GAP = 1.0           # TopMetal1 strap to the next plate's pad (TM1.b)
LEFT_MARGIN = 2.2       # room for an ntap at the row's end
RIGHT_MARGIN = 1.9
TRACK_PITCH = 0.5
TRACK_CLEAR = 0.78      # diffusion edge to the nearest track
RAIL_WIDTH = 1.0
RAIL_CLEAR = 0.3        # rail edge to the nearest diffusion
NTAP_SIZE = 1.0         # NBL.a
TIE_EDGE = 0.3
TIE_PITCH = 10.0
LATCHUP_REACH = 19.0    # LU.a and LU.b, less a margin
WIRE = 0.22             # vertical Metal1 into the channel
TRACK = 0.2             # Metal2 track
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.variants = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, cell, name, x1, y1, x2, y2):
        cell.shapes(self.layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, cell, name, text, x, y):
        cell.shapes(self.layer(name)).insert(db.DText(text, x, y))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, 'SG13_dev', params)
        return self.variants[key]

    def place(self, cell, child, x, y, rotation=0):
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, False, x, y)))

    def via(self, cell, bottom, top, x, y, columns=1, rows=1):
        self.place(cell, self.pcell('via_stack', b_layer=bottom, t_layer=top,
                                    vn_columns=columns, vn_rows=rows), x, y)

    def hwire(self, cell, name, x1, x2, y, width=0.3):
        self.box(cell, name, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, cell, name, x, y1, y2, width=0.3):
        self.box(cell, name, x - width / 2, y1, x + width / 2, y2)

    def boxes(self, cell, name):
        found = {(round(s.dbox.left, 3), round(s.dbox.bottom, 3), round(s.dbox.right, 3), round(s.dbox.top, 3))
                 for s in cell.shapes(self.layer(name)).each() if s.is_box()}
        return sorted(db.DBox(*b) for b in found)


class RowCell:
    """nmos along the bottom, pmos along the top, one Metal2 track a net in the channel between"""

    def __init__(self, drawing, name, devices, tracks, ports, buses=(), slots=None, caps=(), only=None, pmos_height=NTAP_SIZE,
                 stubs=()):
        self.drawing = drawing
        self.cell = drawing.layout.create_cell(name)
        self.ports = ports
        self.tracks = {}
        self.spans = {}
        self.vias = {net: [] for net in tracks}

        # with only given, the other devices keep their place but are not drawn
        parts = []
        for device_name, kind, w, l, ng, drain, gate, source in devices:
            if kind == 'rhigh':
                # lies along the nmos row, turned by a quarter, with ng giving its b
                pcell = drawing.pcell(kind, w=w, l=l, b=ng)
                activ = pcell.dbbox().transformed(db.DTrans(1, False, 0, 0))
                kind = 'nmos'
            else:
                pcell = drawing.pcell(kind, w=w, l=l, ng=ng)
                activ = pcell.dbbox_per_layer(drawing.layer('Activ'))
            drawn = only is None or device_name in only
            if only and drawn:
                drain, gate, source = only[device_name]
            parts.append((kind, pcell, activ, drain, gate, source, drawn))

        # rows and tracks
        nmos_height = max([a.height() for k, p, a, *_ in parts if k == 'nmos'] + [0.5])
        pmos_height = max([a.height() for k, p, a, *_ in parts if k == 'pmos'] + [pmos_height])
        self.vss_y = RAIL_WIDTH / 2
        self.nmos_top = RAIL_WIDTH + RAIL_CLEAR + nmos_height
        for index, net in enumerate(tracks):
            self.tracks[net] = self.nmos_top + TRACK_CLEAR + index * TRACK_PITCH
        slots = slots or len(tracks)
        self.pmos_bottom = self.nmos_top + 2 * TRACK_CLEAR + (slots - 1) * TRACK_PITCH
        self.pmos_height = pmos_height
        pmos_top = self.pmos_bottom + pmos_height
        self.vdd_y = pmos_top + RAIL_CLEAR + RAIL_WIDTH / 2
        self.height = self.vdd_y + RAIL_WIDTH / 2

        # devices
        # resistors run under the pmos row from the left end, on a count of their own
        x = resistor_x = LEFT_MARGIN
        pmos_span = []
        for kind, pcell, activ, drain, gate, source, drawn in parts:
            if gate is None:
                self.device(resistor_x, kind, pcell, activ, drain, gate, source)
                resistor_x += activ.width() + DEVICE_GAP
                continue
            if drawn:
                self.device(x, kind, pcell, activ, drain, gate, source)
                if kind == 'pmos':
                    pmos_span += [x, x + activ.width()]
            x += activ.width() + DEVICE_GAP
        x = max(x, resistor_x)
        if only is not None:
            self.tracks = {net: y for net, y in self.tracks.items() if self.vias[net]}

        # capacitors over the channel
        cap_x = LEFT_MARGIN
        for cap_name, w, l, top, bottom in caps:
            cap_x = self.capacitor(cap_x, w, l, top, bottom) + CAP_GAP
        self.width = round(max(x - DEVICE_GAP, cap_x - CAP_GAP) + RIGHT_MARGIN, 1)

        # tracks
        for net, y in self.tracks.items():
            xs = self.vias[net]
            if not xs:
                raise ValueError(f'{name}: track {net} has no terminal')
            left, right = min(xs) - 0.145, max(xs) + 0.145
            if right - left < 1.0:
                right = left + 1.0
            if net in buses:
                left, right = 0, self.width
            if net in stubs:
                left = 0
            drawing.box(self.cell, 'Metal2', left, y - TRACK / 2, right, y + TRACK / 2)
            self.spans[net] = (left, right)

        # rails, wells and ties
        for y in (self.vss_y, self.vdd_y):
            drawing.box(self.cell, 'Metal1', 0, y - RAIL_WIDTH / 2, self.width, y + RAIL_WIDTH / 2)
        drawing.box(self.cell, 'NWell', 0, self.pmos_bottom - 0.31, self.width, pmos_top + 0.31)
        if pmos_span:
            drawing.box(self.cell, 'pSD', min(pmos_span) - 0.3, self.pmos_bottom - 0.3,
                        max(pmos_span) + 0.3, pmos_top + 0.3)
        # the ntaps stand in the pmos row, because a taller well grows an nBuLay of its own
        if self.width > 2 * LATCHUP_REACH:
            raise ValueError(f'{name}: {self.width:.1f} um wide, an ntap in the middle is needed')
        for tx in (TIE_EDGE, self.width - TIE_EDGE - NTAP_SIZE):
            drawing.place(self.cell, drawing.pcell('ntap1', w='1u', l='1u'), tx, self.pmos_bottom)
            drawing.box(self.cell, 'Metal1', tx + 0.08, self.pmos_bottom + 0.5, tx + 0.92, self.vdd_y)
        ties = int(self.width / TIE_PITCH) + 2
        for index in range(ties):
            tx = snap(TIE_EDGE + index * (self.width - 2 * TIE_EDGE - 0.78) / (ties - 1))
            drawing.place(self.cell, drawing.pcell('ptap1', w='0.78u', l='0.78u'), tx, self.vss_y - 0.39)

    def device(self, x, kind, pcell, activ, drain, gate, source):
        drawing = self.drawing
        if kind == 'nmos':
            y = self.nmos_top - activ.top
        else:
            y = self.pmos_bottom - activ.bottom
        dx = x - activ.left
        if gate is None:
            drawing.place(self.cell, pcell, dx, y, rotation=1)
            for strip, net in zip(sorted(b.transformed(db.DTrans(1, False, dx, y)) for b in drawing.boxes(pcell, 'Metal1')),
                                  (drain, source)):
                self.terminal(kind, strip, net)
            return
        drawing.place(self.cell, pcell, dx, y)
        strips = [b.moved(dx, y) for b in drawing.boxes(pcell, 'Metal1')]
        strips = [b for b in strips if b.width() < 0.3]
        for index, strip in enumerate(strips):
            self.terminal(kind, strip, source if index % 2 == 0 else drain)
        fingers = [b.moved(dx, y) for b in drawing.boxes(pcell, 'GatPoly')]
        self.gate(kind, x, fingers, gate)

    def capacitor(self, x, w, l, top, bottom):
        drawing = self.drawing
        pcell = drawing.pcell('cmim', w=w, l=l)
        mim = pcell.dbbox_per_layer(drawing.layer('MIM'))
        plate = pcell.dbbox_per_layer(drawing.layer('Metal5'))
        pad = pcell.dbbox_per_layer(drawing.layer('TopMetal1'))
        centre_y = self.tracks.get(bottom, (self.nmos_top + self.pmos_bottom) / 2)
        dx, dy = snap(x - plate.left), snap(centre_y - mim.center().y)
        drawing.place(self.cell, pcell, dx, dy)
        plate, pad = plate.moved(dx, dy), pad.moved(dx, dy)

        # bottom plate, from its track or its rail
        via_x = plate.left + 0.3
        if bottom in self.tracks:
            via_y = self.tracks[bottom]
            self.stack(via_x, via_y, 'Metal2', 'Metal5')
            self.vias[bottom].append(via_x)
        else:
            via_y = {'vss': self.vss_y, 'vdd': self.vdd_y}[bottom]
            drawing.box(self.cell, 'Metal5', plate.left, via_y, plate.left + 0.6, plate.center().y)
            self.stack(via_x, via_y, 'Metal1', 'Metal5')

        # top plate, by a TopMetal1 strap to a stack beside the bottom plate
        via_x, via_y = snap(plate.right + 0.21 + 0.31), self.tracks[top]
        self.stack(via_x, via_y, 'Metal2', 'TopMetal1')
        self.vias[top].append(via_x)
        drawing.box(self.cell, 'TopMetal1', pad.left, min(pad.bottom, via_y - 0.82),
                    via_x + 0.82, max(pad.top, via_y + 0.82))
        return via_x + 0.82

    def stack(self, x, y, bottom, top):
        # the via stack's inner pads are below the minimum area of Metal2 to Metal4 (0.144 um2)
        names = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5']
        for name in names[names.index(bottom) + 1:names.index(top) if top in names else None]:
            self.drawing.box(self.cell, name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.drawing.via(self.cell, bottom, top, x, y)

    def terminal(self, kind, strip, net):
        drawing = self.drawing
        rail = {'nmos': ('vss', self.vss_y), 'pmos': ('vdd', self.vdd_y)}[kind]
        if net == rail[0]:
            drawing.box(self.cell, 'Metal1', strip.left, rail[1], strip.right, strip.center().y)
            return
        if net not in self.tracks:
            raise ValueError(f'{self.cell.name}: {net} is neither a track nor the {kind} rail')
        x, y = strip.center().x, self.tracks[net]
        reach = 0.105 if kind == 'nmos' else -0.105
        drawing.box(self.cell, 'Metal1', x - WIRE / 2, strip.center().y, x + WIRE / 2, y + reach)
        drawing.via(self.cell, 'Metal1', 'Metal2', x, y)
        self.vias[net].append(x)

    def gate(self, kind, x, fingers, net):
        drawing = self.drawing
        if kind == 'nmos':
            near, far = self.nmos_top + 0.18, self.nmos_top + 0.48
            reach = 0.105
        else:
            near, far = self.pmos_bottom - 0.18, self.pmos_bottom - 0.48
            reach = -0.105
        for finger in fingers:
            edge = finger.top if kind == 'nmos' else finger.bottom
            if abs(edge - near) > 0.001:
                drawing.box(self.cell, 'GatPoly', finger.left, edge, finger.right, near)
        drawing.box(self.cell, 'GatPoly', x - GATE_COLUMN - 0.15, near, fingers[-1].right, far)
        pad_x, pad_y = x - GATE_COLUMN, (near + far) / 2
        drawing.via(self.cell, 'GatPoly', 'Metal1', pad_x, pad_y)
        y = self.tracks[net]
        drawing.box(self.cell, 'Metal1', pad_x - WIRE / 2, pad_y, pad_x + WIRE / 2, y + reach)
        drawing.via(self.cell, 'Metal1', 'Metal2', pad_x, y)
        self.vias[net].append(pad_x)


def tspc_ff(drawing, only=None):
    # the input pair sits at the right end, next to the tap, to keep the d track short; the output stage
    # at the left end; x, clk_b, xn and x1 each join neighbouring devices, so their tracks are short, and
    # clk_b's track lies away from clk's. Drawn with the clock inverter at the far left and x running
    # from mn2 near the left to mn1b, the clk_b track lay beside clk over the whole cell, and the 2.8 fF
    # between them, with about 4 fF more on x, put a rising and a falling tap's decision points 280 ps
    # apart at ss, -40 C against 46 ps for the schematic (decision-point sweep of the extracted cell,
    # scratch run)
    sizes = [
        # name, kind, w, l, ng, drain, gate, source
        ('mn6', 'nmos', '0.15u', '0.13u', 1, 'q', 'qb', 'vss'),
        ('mp6', 'pmos', '0.3u', '0.13u', 1, 'q', 'qb', 'vdd'),
        ('mn4', 'nmos', '0.15u', '0.13u', 1, 'qb', 'clk', 'q1'),
        ('mp4', 'pmos', '0.3u', '0.13u', 1, 'qb', 'y', 'vdd'),
        ('mn5', 'nmos', '0.3u', '0.13u', 1, 'q1', 'y', 'vss'),
        ('mp3', 'pmos', '0.15u', '0.13u', 1, 'y', 'clk', 'vdd'),
        ('mn3', 'nmos', '0.6u', '0.13u', 1, 'y1', 'clk', 'vss'),
        ('mib_n', 'nmos', '0.15u', '0.13u', 1, 'clk_b', 'clk', 'vss'),
        ('mib_p', 'pmos', '0.3u', '0.13u', 1, 'clk_b', 'clk', 'vdd'),
        ('mn2', 'nmos', '0.6u', '0.13u', 1, 'y', 'x', 'y1'),
        # two fingers, because a well as tall as one 2.5u finger grows an nBuLay narrower than NBL.a allows
        ('mp2', 'pmos', '2.5u', '0.13u', 2, 'x', 'clk', 'x1'),
        ('mn1b', 'nmos', '0.6u', '0.13u', 1, 'x', 'clk_b', 'xn'),
        ('mn1', 'nmos', '0.5u', '0.13u', 1, 'xn', 'd', 'vss'),
        ('mp1', 'pmos', '1.5u', '0.13u', 1, 'x1', 'd', 'vdd'),
    ]
    tracks = ['q', 'qb', 'q1', 'y', 'clk', 'y1', 'x', 'xn', 'x1', 'd', 'clk_b']
    name = 'tspc_ff' if only is None else 'tap_load'
    return RowCell(drawing, name, sizes, tracks, ports=['d', 'clk', 'q'], only=only)


def tap_load(drawing):
    # the flip-flop's own footprint with only its input pair drawn, so the tap sees the same gates and d track
    only = {'mn1': ('vss', 'd', 'vss'), 'mp1': ('vdd', 'd', 'vdd')}
    return tspc_ff(drawing, only)


def delay_stage(drawing):
    sizes = [
        ('mns', 'nmos', '2.5u', '0.5u', 5, 'hn', 'nbias', 'vss'),
        ('mn', 'nmos', '0.6u', '0.13u', 1, 'ramp', 'in', 'hn'),
        ('mp', 'pmos', '1.2u', '0.13u', 1, 'ramp', 'in', 'hp'),
        ('mps', 'pmos', '7.5u', '0.5u', 5, 'hp', 'pbias', 'vdd'),
        ('mn1', 'nmos', '0.3u', '0.13u', 1, 'ramp_b', 'ramp', 'vss'),
        ('mp1', 'pmos', '0.9u', '0.13u', 1, 'ramp_b', 'ramp', 'vdd'),
        ('mn2', 'nmos', '0.9u', '0.13u', 1, 'out', 'ramp_b', 'vss'),
        ('mp2', 'pmos', '1.8u', '0.13u', 1, 'out', 'ramp_b', 'vdd'),
    ]
    caps = [('cramp', '1.2u', '1.2u', 'ramp', 'vss')]
    tracks = ['nbias', 'hn', 'in', 'ramp', 'hp', 'ramp_b', 'out', 'pbias']
    return RowCell(drawing, 'delay_stage', sizes, tracks, ports=['in', 'out', 'pbias', 'nbias'],
                   buses=['pbias', 'nbias'], caps=caps)


def clock_buffer(drawing, slots, pmos_height):
    sizes = [
        ('mg2', 'nmos', '0.3u', '0.13u', 1, 'clk_n', 'clk', 'vss'),
        ('mg1', 'pmos', '0.6u', '0.13u', 1, 'clk_n', 'clk', 'vdd'),
        ('mg6', 'nmos', '0.6u', '0.13u', 1, 'line', 'clk_n', 'vss'),
        ('mg5', 'pmos', '1.2u', '0.13u', 1, 'line', 'clk_n', 'vdd'),
    ]
    tracks = ['clk', 'clk_n', 'line']
    # padded to the flip-flop's tracks, so that both share the row's rails
    return RowCell(drawing, 'clock_buffer', sizes, tracks, ports=['clk', 'clk_n', 'line'], slots=slots,
                   pmos_height=pmos_height)


def stop_root(drawing):
    sizes = [
        ('mr4', 'nmos', '2u', '0.13u', 1, 'root', 'line_en', 'vss'),
        ('mr3', 'pmos', '2u', '0.13u', 1, 'stop_b', 'line_en', 'vdd'),
        ('mr2', 'nmos', '2u', '0.13u', 1, 'stop_b', 'stop', 'root'),
        ('mr1', 'pmos', '2u', '0.13u', 1, 'stop_b', 'stop', 'vdd'),
    ]
    tracks = ['line_en', 'root', 'stop', 'stop_b']
    return RowCell(drawing, 'stop_root', sizes, tracks, ports=['stop', 'line_en', 'stop_b'])


def stop_inverter(drawing):
    sizes = [
        ('mn', 'nmos', '1u', '0.13u', 1, 'out', 'in', 'vss'),
        ('mp', 'pmos', '2u', '0.13u', 1, 'out', 'in', 'vdd'),
    ]
    return RowCell(drawing, 'stop_inverter', sizes, ['in', 'out'], ports=['in', 'out'])


def bias_sample(drawing):
    # the output stage first, so that sample stays short at the cell's left end
    sizes = [
        ('mc6', 'nmos', '4.8u', '0.13u', 4, 'sample', 'clk_trim', 'vss'),
        ('mc5', 'pmos', '9.6u', '0.13u', 8, 'sample', 'clk_trim', 'vdd'),
        ('mc2', 'nmos', '1.8u', '0.13u', 2, 'clk_trim', 'clk', 'vss'),
        ('mc1', 'pmos', '3.6u', '0.13u', 4, 'clk_trim', 'clk', 'vdd'),
        ('mtrim0', 'nmos', '0.6u', '0.13u', 1, 'clk_trim', 'trim0', 'trim_cap0'),
        ('mtrim1', 'nmos', '1.2u', '0.13u', 1, 'clk_trim', 'trim1', 'trim_cap1'),
        ('mtrim2', 'nmos', '2.4u', '0.13u', 2, 'clk_trim', 'trim2', 'trim_cap2'),
    ]
    caps = [
        ('ctrim0', '2.8u', '2.8u', 'trim_cap0', 'vss'),
        ('ctrim1', '4u', '4u', 'trim_cap1', 'vss'),
        ('ctrim2', '5.65u', '5.65u', 'trim_cap2', 'vss'),
    ]
    tracks = ['clk', 'trim0', 'trim1', 'trim2', 'trim_cap0', 'trim_cap1', 'trim_cap2', 'clk_trim', 'sample']
    ports = ['clk', 'trim0', 'trim1', 'trim2', 'sample']
    return RowCell(drawing, 'bias_sample', sizes, tracks, ports=ports, buses=ports[:-1], caps=caps, stubs=['sample'])


def bias_limit(drawing):
    sizes = [
        ('mlimit', 'pmos', '12u', '1u', 24, 'lim', 'ib', 'vdd'),
        ('rvar', 'rhigh', '0.5u', '7.4u', 0, 'lim', None, 'var'),
    ]
    # var and lim below ib, so the resistor's wires stay clear of the gate contacts
    return RowCell(drawing, 'bias_limit', sizes, ['var', 'lim', 'ib'], ports=['ib', 'var'], buses=['ib', 'var'])


def bias_mirror(drawing):
    sizes = [
        ('mib', 'pmos', '2u', '1u', 4, 'ib', 'ib', 'vdd'),
        ('mfloor', 'pmos', '1.5u', '1u', 3, 'nbias', 'ib', 'vdd'),
        ('mvar', 'pmos', '3u', '1u', 2, 'nbias', 'vctrl', 'var'),
        ('mnd', 'nmos', '0.5u', '0.5u', 1, 'nbias', 'nbias', 'vss'),
        ('mnp', 'nmos', '0.5u', '0.5u', 1, 'pbias', 'nbias', 'vss'),
        ('mpd', 'pmos', '1.5u', '0.5u', 1, 'pbias', 'pbias', 'vdd'),
    ]
    ports = ['ib', 'var', 'vctrl', 'nbias', 'pbias']
    return RowCell(drawing, 'bias_mirror', sizes, ports, ports=ports, buses=ports)


def bias_pump(drawing):
    sizes = [
        ('mfup_src', 'pmos', '2u', '1u', 4, 'fup_src', 'ib', 'vdd'),
        ('mfup_sw', 'pmos', '0.3u', '0.13u', 1, 'vctrl', 'far_up_n', 'fup_src'),
        ('mfdn_sw', 'nmos', '0.15u', '0.13u', 1, 'vctrl', 'far_down', 'fdn_src'),
        ('mfdn_src', 'nmos', '2u', '1u', 4, 'fdn_src', 'nsink', 'vss'),
        ('msink_src', 'pmos', '0.5u', '1u', 1, 'nsink', 'ib', 'vdd'),
        ('msink', 'nmos', '0.5u', '1u', 1, 'nsink', 'nsink', 'vss'),
    ]
    tracks = ['fdn_src', 'nsink', 'far_down', 'vctrl', 'far_up_n', 'fup_src', 'ib']
    ports = ['ib', 'vctrl', 'far_up_n', 'far_down']
    return RowCell(drawing, 'bias_pump', sizes, tracks, ports=ports, buses=ports)


def bias_fine_pump(drawing):
    # the long fine sources in a row of their own, which keeps each row within reach of its end ties
    sizes = [
        ('mup_src', 'pmos', '0.5u', '8.4u', 1, 'up_src', 'ib', 'vdd'),
        ('mup_sw', 'pmos', '0.3u', '0.13u', 1, 'vctrl', 'slow_n', 'up_src'),
        ('mdn_sw', 'nmos', '0.15u', '0.13u', 1, 'vctrl', 'slow_n', 'dn_src'),
        ('mdn_src', 'nmos', '0.5u', '8.4u', 1, 'dn_src', 'nfine', 'vss'),
    ]
    tracks = ['dn_src', 'nfine', 'vctrl', 'slow_n', 'up_src', 'ib']
    ports = ['ib', 'vctrl', 'slow_n', 'nfine']
    return RowCell(drawing, 'bias_fine_pump', sizes, tracks, ports=ports, buses=ports)


def bias_fine_reference(drawing):
    # the down source's reference, a copy of mup_src into a copy of mdn_src, in a row of its own as well
    sizes = [
        ('mfref', 'pmos', '0.5u', '8.4u', 1, 'nfine', 'ib', 'vdd'),
        ('mfnd', 'nmos', '0.5u', '8.4u', 1, 'nfine', 'nfine', 'vss'),
    ]
    tracks = ['nfine', 'ib']
    ports = ['ib', 'nfine']
    return RowCell(drawing, 'bias_fine_reference', sizes, tracks, ports=ports, buses=ports)


def bias_detector(drawing):
    sizes = [
        ('mi9n', 'nmos', '0.15u', '0.13u', 1, 'q9_n', 'q9', 'vss'),
        ('mi9p', 'pmos', '0.3u', '0.13u', 1, 'q9_n', 'q9', 'vdd'),
        ('mn1n', 'nmos', '0.15u', '0.13u', 1, 'near', 'q5', 'vss'),
        ('mn1p', 'pmos', '0.9u', '0.13u', 1, 'near', 'q5', 'nr1'),
        ('mn2n', 'nmos', '0.15u', '0.13u', 1, 'near', 'q7', 'vss'),
        ('mn2p', 'pmos', '0.9u', '0.13u', 1, 'nr1', 'q7', 'nr2'),
        ('mn3n', 'nmos', '0.15u', '0.13u', 1, 'near', 'q9_n', 'vss'),
        ('mn3p', 'pmos', '0.9u', '0.13u', 1, 'nr2', 'q9_n', 'vdd'),
        ('mfarn', 'nmos', '0.15u', '0.13u', 1, 'far', 'near', 'vss'),
        ('mfarp', 'pmos', '0.3u', '0.13u', 1, 'far', 'near', 'vdd'),
        ('mh1n', 'nmos', '0.15u', '0.13u', 1, 'ahead', 'q2', 'vss'),
        ('mh1p', 'pmos', '0.6u', '0.13u', 1, 'ahead', 'q2', 'nh1'),
        ('mh2n', 'nmos', '0.15u', '0.13u', 1, 'ahead', 'q4', 'vss'),
        ('mh2p', 'pmos', '0.6u', '0.13u', 1, 'nh1', 'q4', 'vdd'),
    ]
    tracks = ['q9', 'q9_n', 'q5', 'q7', 'near', 'nr1', 'nr2', 'far', 'q2', 'q4', 'ahead', 'nh1']
    ports = ['q2', 'q4', 'q5', 'q7', 'q9', 'near', 'far', 'ahead']
    return RowCell(drawing, 'bias_detector', sizes, tracks, ports=ports, buses=ports)


def bias_steer(drawing):
    sizes = [
        ('ma1', 'nmos', '0.3u', '0.13u', 1, 'slow_n', 'near', 'ma1'),
        ('ma5', 'pmos', '0.6u', '0.13u', 1, 'mp1', 'near', 'vdd'),
        ('ma2', 'nmos', '0.3u', '0.13u', 1, 'ma1', 'q8', 'vss'),
        ('ma6', 'pmos', '0.6u', '0.13u', 1, 'mp1', 'q8', 'vdd'),
        ('ma3', 'nmos', '0.3u', '0.13u', 1, 'slow_n', 'far', 'ma3'),
        ('ma7', 'pmos', '0.6u', '0.13u', 1, 'slow_n', 'far', 'mp1'),
        ('ma4', 'nmos', '0.3u', '0.13u', 1, 'ma3', 'ahead', 'vss'),
        ('ma8', 'pmos', '0.6u', '0.13u', 1, 'slow_n', 'ahead', 'mp1'),
        ('mf3', 'nmos', '0.3u', '0.13u', 1, 'far_up_n', 'far', 'mf3'),
        ('mf1', 'pmos', '0.3u', '0.13u', 1, 'far_up_n', 'far', 'vdd'),
        ('mf4', 'nmos', '0.3u', '0.13u', 1, 'mf3', 'ahead', 'vss'),
        ('mf2', 'pmos', '0.3u', '0.13u', 1, 'far_up_n', 'ahead', 'vdd'),
        ('mf5', 'nmos', '0.15u', '0.13u', 1, 'far_down', 'near', 'vss'),
        ('mf7', 'pmos', '0.6u', '0.13u', 1, 'far_down', 'near', 'mf7'),
        ('mf6', 'nmos', '0.15u', '0.13u', 1, 'far_down', 'ahead', 'vss'),
        ('mf8', 'pmos', '0.6u', '0.13u', 1, 'mf7', 'ahead', 'vdd'),
    ]
    tracks = ['ma1', 'ma3', 'q8', 'near', 'far', 'ahead', 'slow_n', 'mp1', 'mf3', 'far_up_n', 'far_down', 'mf7']
    ports = ['q8', 'near', 'far', 'ahead', 'slow_n', 'far_up_n', 'far_down']
    return RowCell(drawing, 'bias_steer', sizes, tracks, ports=ports, buses=ports)


def plate_cap(drawing, name, size):
    """a cap_cmim with its top plate on a Metal4 pad to the left and its bottom plate on one to the right"""
    cell = drawing.layout.create_cell(name)
    pcell = drawing.pcell('cmim', w=size, l=size)
    drawing.place(cell, pcell, 0, 0)
    mim = pcell.dbbox_per_layer(drawing.layer('MIM'))
    pad = pcell.dbbox_per_layer(drawing.layer('TopMetal1'))
    middle = snap(mim.center().y)
    top_x, bottom_x = -1.25, snap(mim.right + 0.3)
    drawing.box(cell, 'TopMetal1', top_x - 0.82, middle - 0.82, pad.left + 1.0, middle + 0.82)
    drawing.via(cell, 'Metal4', 'TopMetal1', top_x, middle)
    drawing.via(cell, 'Metal4', 'Metal5', bottom_x, middle)
    for x in (top_x, bottom_x):
        drawing.box(cell, 'Metal4', x - 0.2, middle - 0.2, x + 0.2, middle + 0.2)
    return cell, (top_x, middle), (bottom_x, middle), (mim.left - 2.1, mim.right + 0.6, mim.top + 0.6)


def fan_out(drawing, cell, x, spread, levels, source_y, sink_y):
    """three wires of equal length from x at source_y to x - spread, x and x + spread at sink_y"""
    low, middle, high = levels
    turn = x + spread / 2

    # trunk and outer wires
    drawing.vwire(cell, 'Metal3', x, source_y, middle)
    drawing.hwire(cell, 'Metal4', x - spread, x + spread, low)
    for end in (x - spread, x, x + spread):
        drawing.via(cell, 'Metal3', 'Metal4', end, low)
    for end in (x - spread, x + spread):
        drawing.vwire(cell, 'Metal3', end, low, sink_y)

    # the middle wire runs out and back by half the spread
    drawing.hwire(cell, 'Metal4', x, turn, middle)
    drawing.vwire(cell, 'Metal3', turn, middle, high)
    drawing.hwire(cell, 'Metal4', turn, x, high)
    for corner in ((x, middle), (turn, middle), (turn, high), (x, high)):
        drawing.via(cell, 'Metal3', 'Metal4', *corner)
    drawing.vwire(cell, 'Metal3', x, high, sink_y)


class Spines:
    """Metal3 verticals in a channel, one a net, reached by Metal2 or Metal4 stubs"""

    def __init__(self, drawing, cell, x, nets, pitch=0.7):
        self.drawing = drawing
        self.cell = cell
        self.x = {net: snap(x + index * pitch) for index, net in enumerate(nets)}
        self.ys = {net: [] for net in nets}
        self.right = x + len(nets) * pitch

    def reach(self, net, x, y, layer='Metal2'):
        spine = self.x[net]
        self.drawing.hwire(self.cell, layer, min(x, spine), max(x, spine), y, TRACK if layer == 'Metal2' else 0.3)
        below = 'Metal2' if layer == 'Metal2' else 'Metal3'
        self.drawing.via(self.cell, below, 'Metal4' if layer == 'Metal4' else 'Metal3', spine, y)
        self.ys[net].append(y)

    def finish(self):
        for net, ys in self.ys.items():
            if not ys:
                raise ValueError(f'spine {net} reaches nothing')
            self.drawing.vwire(self.cell, 'Metal3', self.x[net], min(ys) - 0.1, max(ys) + 0.1)


def tdc_core(drawing):
    stage = delay_stage(drawing)
    flop = tspc_ff(drawing)
    load = tap_load(drawing)
    buffer = clock_buffer(drawing, len(flop.tracks), flop.pmos_height)
    root = stop_root(drawing)
    inverter = stop_inverter(drawing)
    top = drawing.layout.create_cell('tdc_core')
    pins = {}

    # floorplan
    cell_gap = 1.5          # keeps the ntaps' nBuLay of neighbours apart (NBL.b)
    pitch = max(stage.width, flop.width) + cell_gap
    strap_vss, strap_vdd, strap_width = 1.5, 4.5, 2.0
    line_x = 9.0
    stages = [line_x + index * pitch for index in range(10)]
    column = [x + stage.width + cell_gap / 2 for x in stages]
    flops = [x - cell_gap / 2 - flop.width for x in column]
    pin_y = 0.0
    root_y = 2.0
    tree_low = root_y + root.height + 1.0
    tree_levels = [tree_low, tree_low + 1.0, tree_low + 2.0]
    branch_y = tree_low + 3.0
    flop_low = branch_y + inverter.height + 1.0
    flop_levels = [flop_low, flop_low + 1.0, flop_low + 2.0]
    flop_y = flop_low + 3.0
    stage_y = flop_y + flop.height + 2.0
    detector_y = stage_y + stage.height + 2.0
    level_y = detector_y + flop.height + 1.0
    level_nets = ('clk', 'sample', 'q2', 'q4', 'q5', 'q7', 'q8', 'q9')
    # sample three pitches from its neighbours, against coupling
    levels = {net: level_y + (index + 2 * (index > 0) + 2 * (index > 1)) * 0.7 for index, net in enumerate(level_nets)}
    bias_x = column[9] + 2.5
    if flops[1] - 0.5 < stages[0] + buffer.width:
        raise ValueError('the clock buffer does not fit under the first dummy stage')

    # delay line
    for x in stages:
        drawing.place(top, stage.cell, x, stage_y)
    dummy_in = stages[0] + 0.8
    drawing.hwire(top, 'Metal2', dummy_in - 0.145, stages[0] + stage.spans['in'][0],
                  stage_y + stage.tracks['in'], TRACK)
    drawing.vwire(top, 'Metal1', dummy_in, stage_y + stage.vss_y, stage_y + stage.tracks['in'] + 0.105, WIRE)
    drawing.via(top, 'Metal1', 'Metal2', dummy_in, stage_y + stage.tracks['in'])
    for left, right in zip(stages, stages[1:]):
        for net in ('pbias', 'nbias'):
            drawing.hwire(top, 'Metal2', left + stage.width - 0.1, right + 0.1, stage_y + stage.tracks[net], TRACK)

    # flip-flops under the taps, the last one the dummy on s_9, the clock buffer under the first dummy stage
    for x in flops[1:]:
        drawing.place(top, flop.cell, x, flop_y)
    buffer_x = stages[0]
    drawing.place(top, buffer.cell, buffer_x, flop_y)

    # phase detector flip-flops and their matching loads over the taps
    detectors = {2: 'q2', 4: 'q4', 5: 'q5', 7: 'q7', 8: 'q8', 9: 'q9'}
    for index in range(1, 10):
        drawing.place(top, (flop if index in detectors else load).cell, flops[index], detector_y)

    # taps: each column joins a stage output, the next stage input and the flip-flops above and below
    for index, x in enumerate(column):
        out_y = stage_y + stage.tracks['out']
        in_y = stage_y + stage.tracks['in']
        if index == 0:
            source_y = flop_y + buffer.tracks['line']
            drawing.hwire(top, 'Metal2', buffer_x + buffer.spans['line'][1], x, source_y, TRACK)
            drawing.via(top, 'Metal2', 'Metal3', x, source_y)
            drawing.vwire(top, 'Metal3', x, source_y, in_y)
        else:
            drawing.hwire(top, 'Metal2', stages[index] + stage.spans['out'][1], x, out_y, TRACK)
            drawing.via(top, 'Metal2', 'Metal3', x, out_y)
            ends = [flop_y + flop.tracks['d'], detector_y + flop.tracks['d']]
            for d_y in ends:
                drawing.hwire(top, 'Metal2', flops[index] + flop.spans['d'][1] - 0.2, x, d_y, TRACK)
                drawing.via(top, 'Metal2', 'Metal3', x, d_y)
            drawing.vwire(top, 'Metal3', x, ends[0], max(ends + [out_y]))
        if index < 9:
            drawing.hwire(top, 'Metal2', x, stages[index + 1] + stage.spans['in'][0], in_y, TRACK)
            drawing.via(top, 'Metal2', 'Metal3', x, in_y)

    # outputs, labelled on the q track, the dummy's q is left open
    q_x = snap(sum(flop.spans['q']) / 2)
    for index in range(1, 9):
        x, y = flops[index] + q_x, flop_y + flop.tracks['q']
        drawing.hwire(top, 'Metal2', x - 0.3, x + 0.3, y, TRACK)
        pins[f'tap_q{index - 1}'] = ('Metal2', x, y)

    # stop tree, balanced by wire length at both levels
    clock_x = snap(sum(flop.spans['clk']) / 2)
    in_x = snap(sum(inverter.spans['in']) / 2)
    out_x = snap(sum(inverter.spans['out']) / 2)
    branch_in = []
    for middle in (2, 5, 8):
        x = flops[middle] + clock_x
        drawing.place(top, inverter.cell, x - out_x, branch_y)
        branch_in.append(x - out_x + in_x)
        drawing.via(top, 'Metal2', 'Metal3', x, branch_y + inverter.tracks['out'])
        fan_out(drawing, top, x, pitch, flop_levels, branch_y + inverter.tracks['out'], flop_y + flop.tracks['clk'])
        for end in (x - pitch, x, x + pitch):
            drawing.via(top, 'Metal2', 'Metal3', end, flop_y + flop.tracks['clk'])
    root_out = snap(sum(root.spans['stop_b']) / 2)
    root_x = branch_in[1] - root_out
    drawing.place(top, root.cell, root_x, root_y)
    drawing.via(top, 'Metal2', 'Metal3', branch_in[1], root_y + root.tracks['stop_b'])
    fan_out(drawing, top, branch_in[1], 3 * pitch, tree_levels, root_y + root.tracks['stop_b'],
            branch_y + inverter.tracks['in'])
    for x in branch_in:
        drawing.via(top, 'Metal2', 'Metal3', x, branch_y + inverter.tracks['in'])
    for net, side in (('stop', 1), ('line_en', -1)):
        x = root_x + root_out + side * 1.2
        y = root_y + root.tracks[net]
        low, high = sorted((x, root_x + root.spans[net][0 if side < 0 else 1] - 0.2 * side))
        drawing.hwire(top, 'Metal2', low, high, y, TRACK)
        drawing.via(top, 'Metal2', 'Metal3', x, y)
        drawing.vwire(top, 'Metal3', x, pin_y, y)
        pins[net] = ('Metal3', x, pin_y + 0.5)

    # clock input from the left edge, and up the left side to its level over the detector row
    y = flop_y + buffer.tracks['clk']
    drawing.hwire(top, 'Metal2', 0, buffer_x + buffer.spans['clk'][0] + 0.2, y, TRACK)
    pins['clk'] = ('Metal2', 0.3, y)
    clock_up = line_x - 1.2
    drawing.via(top, 'Metal2', 'Metal3', clock_up, y)
    drawing.vwire(top, 'Metal3', clock_up, y, levels['clk'])
    drawing.via(top, 'Metal3', 'Metal4', clock_up, levels['clk'])

    # sampling clock down to the detector flip-flops, their outputs up to the levels
    detector_q = snap(flop.spans['q'][1] - 0.3)
    if abs(detector_q - clock_x) < 0.7:
        raise ValueError('detector clock and output drops collide')
    for index, net in detectors.items():
        for x, track, level in ((flops[index] + clock_x, 'clk', 'sample'), (flops[index] + detector_q, 'q', net)):
            y = detector_y + flop.tracks[track]
            drawing.via(top, 'Metal2', 'Metal3', x, y)
            drawing.vwire(top, 'Metal3', x, y, levels[level])
            drawing.via(top, 'Metal3', 'Metal4', x, levels[level])
    first = {'clk': clock_up, 'sample': flops[min(detectors)] + clock_x}
    first.update({net: flops[index] + detector_q for index, net in detectors.items()})

    # delay_bias: cells stacked at the line's end, their nets on Metal3 spines between line and cells
    spine_nets = ['nbias', 'pbias'] + list(level_nets) + ['trim0', 'trim1', 'trim2', 'ib', 'var', 'vctrl', 'slow_n',
                                                         'far_up_n', 'far_down', 'near', 'far', 'ahead', 'nfine']
    spines = Spines(drawing, top, bias_x, spine_nets)
    cells_x = snap(spines.right + 1.0)
    # the sampling clock cell goes on top, clear of the capacitors' Metal4 wires, which would short to its stacks
    stack = [bias_limit(drawing), bias_mirror(drawing), bias_pump(drawing), bias_fine_pump(drawing),
             bias_fine_reference(drawing),
             bias_detector(drawing), bias_steer(drawing), bias_sample(drawing)]
    y = root_y
    placed = []
    for row in stack:
        drawing.place(top, row.cell, cells_x, y)
        placed.append((row, y))
        for net in row.ports:
            spines.reach(net, cells_x + 0.2, y + row.tracks[net])
        y += row.height + 2.0
    bias_top = y - 2.0
    for net in ('pbias', 'nbias'):
        spines.reach(net, stages[9] + stage.width - 0.1, stage_y + stage.tracks[net])
    for net, level in levels.items():
        spines.reach(net, first[net], level, 'Metal4')
    for net in ('ib', 'trim0', 'trim1', 'trim2'):
        spines.ys[net].append(pin_y + 0.1)
        pins[net] = ('Metal3', spines.x[net], pin_y + 0.5)

    # capacitors right of the cells, each top plate by Metal4 to its spine, the bottom plate to the right straps
    caps_x = cells_x + max(row.width for row in stack) + 3.0
    cap_y = root_y
    straps_x = caps_x
    bottoms = []
    for name, size, net, supply in (('cnbias', '8u', 'nbias', 'vss'), ('cpbias', '8u', 'pbias', 'vdd'),
                                    ('cloop', '26u', 'vctrl', 'vss')):
        cap, top_pad, bottom_pad, (left, right, height) = plate_cap(drawing, name, size)
        x = caps_x - left
        drawing.place(top, cap, x, cap_y + 0.6)
        spines.reach(net, x + top_pad[0], cap_y + 0.6 + top_pad[1], 'Metal4')
        bottoms.append((supply, x + bottom_pad[0], cap_y + 0.6 + bottom_pad[1]))
        straps_x = max(straps_x, x + right)
        cap_y += 0.6 + height + 1.5
    spines.finish()

    # supply: row rails on Metal1 to Metal3 straps at both ends, joined by Metal4 bands over the top
    right_vss, right_vdd = straps_x + 2.0, straps_x + 5.0
    left_rows = [(stage_y, stage), (flop_y, flop), (branch_y, inverter), (root_y, root), (detector_y, flop)]
    for y, row in left_rows:
        for rail_y, strap in ((row.vss_y, strap_vss), (row.vdd_y, strap_vdd)):
            drawing.hwire(top, 'Metal1', strap_vss - strap_width / 2, bias_x - 1.0, y + rail_y, RAIL_WIDTH)
            drawing.via(top, 'Metal1', 'Metal3', strap, y + rail_y, columns=3, rows=2)
    for row, y in placed:
        for rail_y, strap in ((row.vss_y, right_vss), (row.vdd_y, right_vdd)):
            drawing.hwire(top, 'Metal1', cells_x, right_vdd + strap_width / 2, y + rail_y, RAIL_WIDTH)
            drawing.via(top, 'Metal1', 'Metal3', strap, y + rail_y, columns=3, rows=2)
    for supply, x, y in bottoms:
        strap = right_vss if supply == 'vss' else right_vdd
        drawing.hwire(top, 'Metal4', x, strap, y)
        drawing.via(top, 'Metal3', 'Metal4', strap, y)
    # the bands pass over the bias stack, whose trim capacitors have Metal4 in their stacks
    band_vss = max(max(levels.values()) + 0.7 + 1.5, bias_top + 0.5 + strap_width / 2)
    band_vdd = band_vss + 3.0
    top_y = band_vdd + 1.0
    for net, band, left, right in (('vss', band_vss, strap_vss, right_vss), ('vdd', band_vdd, strap_vdd, right_vdd)):
        drawing.hwire(top, 'Metal4', left - strap_width / 2, right + strap_width / 2, band, strap_width)
        for x in (left, right):
            drawing.via(top, 'Metal3', 'Metal4', x, band, columns=3, rows=3)
        drawing.vwire(top, 'Metal3', left, root_y, band + strap_width / 2, strap_width)
        drawing.vwire(top, 'Metal3', right, root_y, band + strap_width / 2, strap_width)
        pins[net] = ('Metal3', left, band - 2.0)

    return top, pins, (right_vdd + strap_width / 2, max(top_y, bias_top, cap_y))


def label(drawing, cell, pins):
    for net, (name, x, y) in pins.items():
        drawing.label(cell, name + '.pin', net, x, y)


CELLS = {'tspc_ff': tspc_ff, 'tap_load': tap_load, 'delay_stage': delay_stage,
         'clock_buffer': lambda drawing: clock_buffer(drawing, 9, 1.25), 'stop_root': stop_root,
         'stop_inverter': stop_inverter, 'bias_sample': bias_sample, 'bias_limit': bias_limit,
         'bias_mirror': bias_mirror, 'bias_pump': bias_pump, 'bias_fine_pump': bias_fine_pump,
         'bias_fine_reference': bias_fine_reference, 'bias_detector': bias_detector, 'bias_steer': bias_steer}


def main():
    out = sys.argv[1]
    name = sys.argv[2] if len(sys.argv) > 2 else 'tdc_core'
    if not os.path.abspath(out).startswith(os.path.abspath('build') + os.sep):
        sys.exit(f'{out}: GDS is written under build/ only')
    drawing = Drawing()
    if name == 'tdc_core':
        cell, pins, size = tdc_core(drawing)
    else:
        row = CELLS[name](drawing)
        cell, size = row.cell, (row.width, row.height)
        pins = {net: ('Metal2', row.spans[net][0] + 0.2, row.tracks[net]) for net in row.ports if net in row.tracks}
        pins.update(vss=('Metal1', 0.5, row.vss_y), vdd=('Metal1', 0.5, row.vdd_y))
    label(drawing, cell, pins)
    drawn = cell.dbbox()
    print(f'{name}: {size[0]:.2f} x {size[1]:.2f} um, drawn {drawn.width():.2f} x {drawn.height():.2f} um')
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    drawing.layout.write(out)


if __name__ == '__main__':
    main()
