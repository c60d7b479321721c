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

    def place(self, cell, child, x, y):
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))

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

    def __init__(self, drawing, name, devices, tracks, ports, buses=(), slots=None, caps=()):
        self.drawing = drawing
        self.cell = drawing.layout.create_cell(name)
        self.ports = ports
        self.tracks = {}
        self.spans = {}
        self.vias = {net: [] for net in tracks}

        parts = []
        for device_name, kind, w, l, ng, drain, gate, source in devices:
            pcell = drawing.pcell(kind, w=w, l=l, ng=ng)
            activ = pcell.dbbox_per_layer(drawing.layer('Activ'))
            parts.append((kind, pcell, activ, drain, gate, source))

        # rows and tracks
        nmos_height = max(a.height() for k, p, a, *_ in parts if k == 'nmos')
        pmos_height = max([a.height() for k, p, a, *_ in parts if k == 'pmos'] + [NTAP_SIZE])
        self.vss_y = RAIL_WIDTH / 2
        self.nmos_top = RAIL_WIDTH + RAIL_CLEAR + nmos_height
        for index, net in enumerate(tracks):
            self.tracks[net] = self.nmos_top + TRACK_CLEAR + index * TRACK_PITCH
        slots = slots or len(tracks)
        self.pmos_bottom = self.nmos_top + 2 * TRACK_CLEAR + (slots - 1) * TRACK_PITCH
        pmos_top = self.pmos_bottom + pmos_height
        self.vdd_y = pmos_top + RAIL_CLEAR + RAIL_WIDTH / 2
        self.height = self.vdd_y + RAIL_WIDTH / 2

        # devices
        x = LEFT_MARGIN
        pmos_span = []
        for kind, pcell, activ, drain, gate, source in parts:
            if kind == 'nmos':
                y = self.nmos_top - activ.top
            else:
                y = self.pmos_bottom - activ.bottom
                pmos_span += [x, x + activ.width()]
            dx = x - activ.left
            drawing.place(self.cell, pcell, dx, y)
            strips = [b.moved(dx, y) for b in drawing.boxes(pcell, 'Metal1')]
            strips = [b for b in strips if b.width() < 0.3]
            for index, strip in enumerate(strips):
                self.terminal(kind, strip, source if index % 2 == 0 else drain)
            fingers = [b.moved(dx, y) for b in drawing.boxes(pcell, 'GatPoly')]
            self.gate(kind, x, fingers, gate)
            x += activ.width() + DEVICE_GAP

        # capacitors over the channel
        cap_x = LEFT_MARGIN
        for cap_name, w, l, top, bottom in caps:
            cap_x = self.capacitor(cap_x, w, l, top, bottom) + DEVICE_GAP
        self.width = round(max(x, cap_x) - DEVICE_GAP + RIGHT_MARGIN, 1)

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


def tspc_ff(drawing):
    sizes = [
        # name, kind, w, l, ng, drain, gate, source
        ('mn1', 'nmos', '0.15u', '0.13u', 1, 'x', 'd', 'vss'),
        ('mp1', 'pmos', '0.6u', '0.13u', 1, 'x1', 'd', 'vdd'),
        ('mp2', 'pmos', '0.6u', '0.13u', 1, 'x', 'clk', 'x1'),
        ('mn3', 'nmos', '0.3u', '0.13u', 1, 'y1', 'clk', 'vss'),
        ('mp3', 'pmos', '0.3u', '0.13u', 1, 'y', 'clk', 'vdd'),
        ('mn2', 'nmos', '0.3u', '0.13u', 1, 'y', 'x', 'y1'),
        ('mn5', 'nmos', '0.3u', '0.13u', 1, 'q1', 'y', 'vss'),
        ('mp4', 'pmos', '0.3u', '0.13u', 1, 'qb', 'y', 'vdd'),
        ('mn4', 'nmos', '0.3u', '0.13u', 1, 'qb', 'clk', 'q1'),
        ('mp6', 'pmos', '0.3u', '0.13u', 1, 'q', 'qb', 'vdd'),
        ('mn6', 'nmos', '0.15u', '0.13u', 1, 'q', 'qb', 'vss'),
    ]
    tracks = ['d', 'x1', 'x', 'y1', 'clk', 'y', 'q1', 'qb', 'q']
    return RowCell(drawing, 'tspc_ff', sizes, tracks, ports=['d', 'clk', 'q'])


def delay_stage(drawing):
    sizes = [
        ('mns', 'nmos', '1.05u', '1u', 7, 'hn', 'nbias', 'vss'),
        ('mn', 'nmos', '0.15u', '0.13u', 1, 'ramp', 'in', 'hn'),
        ('mp', 'pmos', '0.3u', '0.13u', 1, 'ramp', 'in', 'hp'),
        ('mps', 'pmos', '1.05u', '1u', 1, 'hp', 'pbias', 'vdd'),
        ('mn1', 'nmos', '0.15u', '0.13u', 1, 'ramp_b', 'ramp', 'vss'),
        ('mp1', 'pmos', '0.3u', '0.13u', 1, 'ramp_b', 'ramp', 'vdd'),
        ('mn2', 'nmos', '0.3u', '0.13u', 1, 'out', 'ramp_b', 'vss'),
        ('mp2', 'pmos', '0.6u', '0.13u', 1, 'out', 'ramp_b', 'vdd'),
    ]
    tracks = ['nbias', 'hn', 'in', 'ramp', 'hp', 'ramp_b', 'out', 'pbias']
    return RowCell(drawing, 'delay_stage', sizes, tracks, ports=['in', 'out', 'pbias', 'nbias'],
                   buses=['pbias', 'nbias'])


def clock_gate(drawing):
    sizes = [
        ('mg4', 'nmos', '0.3u', '0.13u', 1, 'gate1', 'line_en', 'vss'),
        ('mg2', 'pmos', '0.3u', '0.13u', 1, 'clk_n', 'line_en', 'vdd'),
        ('mg3', 'nmos', '0.3u', '0.13u', 1, 'clk_n', 'clk', 'gate1'),
        ('mg1', 'pmos', '0.3u', '0.13u', 1, 'clk_n', 'clk', 'vdd'),
        ('mg6', 'nmos', '0.3u', '0.13u', 1, 'line', 'clk_n', 'vss'),
        ('mg5', 'pmos', '0.6u', '0.13u', 1, 'line', 'clk_n', 'vdd'),
    ]
    tracks = ['line_en', 'gate1', 'clk', 'clk_n', 'line']
    # padded to the flip-flop's nine tracks, so that both share the row's rails
    return RowCell(drawing, 'clock_gate', sizes, tracks, ports=['clk', 'line_en', 'line'], slots=9)


def stop_inverter(drawing):
    sizes = [
        ('mn', 'nmos', '0.5u', '0.13u', 1, 'out', 'in', 'vss'),
        ('mp', 'pmos', '1u', '0.13u', 1, 'out', 'in', 'vdd'),
    ]
    return RowCell(drawing, 'stop_inverter', sizes, ['in', 'out'], ports=['in', 'out'])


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


def tdc_core(drawing):
    stage = delay_stage(drawing)
    flop = tspc_ff(drawing)
    gate = clock_gate(drawing)
    inverter = stop_inverter(drawing)
    top = drawing.layout.create_cell('tdc_core')
    pins = {}

    # floorplan
    cell_gap = 1.5          # keeps the ntaps' nBuLay of neighbours apart (NBL.b)
    pitch = stage.width + cell_gap
    strap_vss, strap_vdd, strap_width = 1.5, 4.5, 2.0
    line_x = 8.0
    stages = [line_x + index * pitch for index in range(10)]
    column = [x + stage.width + cell_gap / 2 for x in stages]
    pin_y = 0.0
    root_y = 2.0
    tree_low = root_y + inverter.height + 1.0
    tree_levels = [tree_low, tree_low + 1.0, tree_low + 2.0]
    branch_y = tree_low + 3.0
    flop_low = branch_y + inverter.height + 1.0
    flop_levels = [flop_low, flop_low + 1.0, flop_low + 2.0]
    flop_y = flop_low + 3.0
    stage_y = flop_y + flop.height + 2.0
    # delay_bias is not drawn yet: its 60 x 60 um stand to the right of the line's end
    bias_x = column[9] + 4.0
    bias_size = 60.0

    # delay line
    for x in stages:
        drawing.place(top, stage.cell, x, stage_y)
    for net in ('pbias', 'nbias'):
        drawing.hwire(top, 'Metal2', stages[0], bias_x, stage_y + stage.tracks[net], TRACK)
    dummy_in = stages[0] + 0.8
    drawing.hwire(top, 'Metal2', dummy_in - 0.145, stages[0] + stage.spans['in'][0],
                  stage_y + stage.tracks['in'], TRACK)
    drawing.vwire(top, 'Metal1', dummy_in, stage_y + stage.vss_y, stage_y + stage.tracks['in'] + 0.105, WIRE)
    drawing.via(top, 'Metal1', 'Metal2', dummy_in, stage_y + stage.tracks['in'])

    # flip-flops under their taps, the last one the dummy on s_9
    flops = stages[1:]
    for x in flops:
        drawing.place(top, flop.cell, x, flop_y)
    gate_x = stages[0]
    drawing.place(top, gate.cell, gate_x, flop_y)

    # taps: each column joins a stage output, the next stage input and its flip-flop
    for index, x in enumerate(column):
        out_y = stage_y + stage.tracks['out']
        if index == 0:
            source_y = flop_y + gate.tracks['line']
            drawing.hwire(top, 'Metal2', gate_x + gate.spans['line'][1], x, source_y, TRACK)
            drawing.via(top, 'Metal2', 'Metal3', x, source_y)
            drawing.vwire(top, 'Metal3', x, source_y, stage_y + stage.tracks['in'])
        else:
            drawing.hwire(top, 'Metal2', stages[index] + stage.spans['out'][1], x, out_y, TRACK)
            drawing.via(top, 'Metal2', 'Metal3', x, out_y)
            d_y = flop_y + flop.tracks['d']
            drawing.hwire(top, 'Metal2', flops[index - 1] + flop.spans['d'][1], x, d_y, TRACK)
            drawing.via(top, 'Metal2', 'Metal3', x, d_y)
            drawing.vwire(top, 'Metal3', x, d_y, out_y)
        if index < 9:
            in_y = stage_y + stage.tracks['in']
            drawing.hwire(top, 'Metal2', x, stages[index + 1] + stage.spans['in'][0], in_y, TRACK)
            drawing.via(top, 'Metal2', 'Metal3', x, in_y)

    # outputs, the dummy's q is left open
    for index, x in enumerate(flops[:8]):
        q_y = flop_y + flop.tracks['q']
        q_x = x + flop.width + 1.0
        drawing.hwire(top, 'Metal2', x + flop.spans['q'][1], q_x, q_y, TRACK)
        drawing.via(top, 'Metal2', 'Metal3', q_x, q_y)
        drawing.vwire(top, 'Metal3', q_x, pin_y, q_y)
        pins[f'tap_q{index}'] = ('Metal3', q_x, pin_y + 0.5)

    # stop tree, balanced by wire length at both levels
    clock_x = snap(sum(flop.spans['clk']) / 2)
    in_x = snap(sum(inverter.spans['in']) / 2)
    out_x = snap(sum(inverter.spans['out']) / 2)
    branch_in = []
    for middle in (1, 4, 7):
        x = flops[middle] + clock_x
        drawing.place(top, inverter.cell, x - out_x, branch_y)
        branch_in.append(x - out_x + in_x)
        drawing.via(top, 'Metal2', 'Metal3', x, branch_y + inverter.tracks['out'])
        fan_out(drawing, top, x, pitch, flop_levels, branch_y + inverter.tracks['out'], flop_y + flop.tracks['clk'])
        for end in (x - pitch, x, x + pitch):
            drawing.via(top, 'Metal2', 'Metal3', end, flop_y + flop.tracks['clk'])
    root_x = branch_in[1] - out_x
    drawing.place(top, inverter.cell, root_x, root_y)
    drawing.via(top, 'Metal2', 'Metal3', branch_in[1], root_y + inverter.tracks['out'])
    fan_out(drawing, top, branch_in[1], 3 * pitch, tree_levels, root_y + inverter.tracks['out'],
            branch_y + inverter.tracks['in'])
    for x in branch_in:
        drawing.via(top, 'Metal2', 'Metal3', x, branch_y + inverter.tracks['in'])
    stop_x = root_x + in_x
    drawing.via(top, 'Metal2', 'Metal3', stop_x, root_y + inverter.tracks['in'])
    drawing.vwire(top, 'Metal3', stop_x, pin_y, root_y + inverter.tracks['in'])
    pins['stop'] = ('Metal3', stop_x, pin_y + 0.5)

    # clock gate inputs from the left edge
    for net in ('clk', 'line_en'):
        y = flop_y + gate.tracks[net]
        drawing.hwire(top, 'Metal2', 0, gate_x + gate.spans[net][0] + 0.2, y, TRACK)
        pins[net] = ('Metal2', 0.3, y)

    # supply: row rails on Metal1, two straps on Metal3 at the left edge
    right = bias_x - 1.0
    rails = [(stage_y, stage), (flop_y, flop), (branch_y, inverter), (root_y, inverter)]
    for y, row in rails:
        for rail_y, strap in ((row.vss_y, strap_vss), (row.vdd_y, strap_vdd)):
            drawing.hwire(top, 'Metal1', strap_vss - strap_width / 2, right, y + rail_y, RAIL_WIDTH)
            drawing.via(top, 'Metal1', 'Metal3', strap, y + rail_y, columns=3, rows=2)
    top_y = stage_y + stage.height
    for net, strap in (('vss', strap_vss), ('vdd', strap_vdd)):
        drawing.vwire(top, 'Metal3', strap, root_y, top_y, strap_width)
        pins[net] = ('Metal3', strap, top_y - 1.0)

    # bias pins at the placeholder's lower edge
    for index, net in enumerate(('ib', 'trim0', 'trim1', 'trim2')):
        x = bias_x + 5.0 + 3.0 * index
        drawing.vwire(top, 'Metal3', x, pin_y, pin_y + 2.0)
        pins[net] = ('Metal3', x, pin_y + 0.5)

    return top, pins, (bias_x + bias_size, max(top_y, bias_size))


def label(drawing, cell, pins):
    for net, (name, x, y) in pins.items():
        drawing.label(cell, name + '.pin', net, x, y)


def main():
    out = sys.argv[1]
    name = sys.argv[2] if len(sys.argv) > 2 else 'tdc_core'
    if not os.path.abspath(out).startswith(os.path.abspath('build') + os.sep):
        sys.exit(f'{out}: GDS is written under build/ only')
    drawing = Drawing()
    if name == 'tdc_core':
        cell, pins, size = tdc_core(drawing)
    else:
        row = {'tspc_ff': tspc_ff, 'delay_stage': delay_stage, 'clock_gate': clock_gate,
               'stop_inverter': stop_inverter}[name](drawing)
        cell, size = row.cell, (row.width, row.height)
        pins = {net: ('Metal2', row.spans[net][0] + 0.2, row.tracks[net]) for net in row.ports}
        pins.update(vss=('Metal1', 0.5, row.vss_y), vdd=('Metal1', 0.5, row.vdd_y))
    label(drawing, cell, pins)
    drawn = cell.dbbox()
    print(f'{name}: {size[0]:.2f} x {size[1]:.2f} um, drawn {drawn.width():.2f} x {drawn.height():.2f} um')
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    drawing.layout.write(out)


if __name__ == '__main__':
    main()
