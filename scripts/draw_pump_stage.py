# Draws one pump stage into build/gds/pump_stage.gds (top cell pump_stage).
import math
import os
import sys

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "npc": (95, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# metal stack from li (0) to met5 (5)
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
CUTS = ["mcon", "via1", "via2", "via3", "via4"]
CUT_SIZE = [0.17, 0.15, 0.2, 0.2, 0.8]
CUT_SPACE = [0.19, 0.17, 0.2, 0.2, 0.8]
CUT_MARGIN = [0.06, 0.1, 0.1, 0.1, 0.31]
PAD_SIZE = [0.33, 0.32, 0.4, 0.5, 1.2, 2.0]

# device rows
SD = 0.36
FINGER_MAX = 10.0
TRACK_GAP = 0.3
TRACK_WIDTH = 0.4
RISER = 0.29

# capacitor array
UNIT = 22.21
GAP_X = 4.2
GAP_MID = 4.0
GAP_Y = 2.8
PITCH_X = UNIT + GAP_X
PITCH_Y = UNIT + GAP_Y
COLUMNS = 8
ROWS = 6


def snap(value):
    return round(value / GRID) * GRID


layout = db.Layout()
layout.dbu = 0.001
LAYER = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
LABEL = {name: layout.layer(*spec) for name, spec in TEXT.items()}


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                             snap(max(x1, x2)), snap(max(y1, y2))))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, metal, text, x, y):
    cell.shapes(LABEL[metal]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def stack(cell, x, y, low, high, width=0.0, height=0.0):
    pads = [(max(width, PAD_SIZE[level]), max(height, PAD_SIZE[level])) for level in range(6)]
    for level in range(low, high + 1):
        w, h = pads[level]
        box(cell, METALS[level], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    for level in range(low, high):
        size, pitch = CUT_SIZE[level], CUT_SIZE[level] + CUT_SPACE[level]
        room = [min(pads[level][axis], pads[level + 1][axis]) - 2 * CUT_MARGIN[level] for axis in (0, 1)]
        counts = [max(1, int((length - size) / pitch + 1e-6) + 1) for length in room]
        for i in range(counts[0]):
            for j in range(counts[1]):
                square(cell, CUTS[level], x + (i - (counts[0] - 1) / 2) * pitch,
                       y + (j - (counts[1] - 1) / 2) * pitch, size)


def fingers(width):
    count = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    while abs(snap(width / count) - width / count) > 1e-9:
        count += 1
    return count, snap(width / count)


class Mos:
    """A multi-finger MOS with vertical fingers, gate bar above, sources on even strips."""

    def __init__(self, name, kind, drain, gate, source, width, length):
        self.name, self.kind = name, kind
        self.drain, self.gate, self.source = drain, gate, source
        self.count, self.finger = fingers(width)
        self.length = length
        self.width = self.count * length + (self.count + 1) * SD
        self.left_margin = 0.8
        self.top = self.finger + 0.7

    def span(self):
        return self.left_margin + self.width

    def draw(self, cell, x0, risers):
        length, finger = self.length, self.finger
        diff_x0 = x0 + self.left_margin
        box(cell, "diff", diff_x0, 0, diff_x0 + self.width, finger)
        gate_x = diff_x0 - 0.55
        last = diff_x0 + SD + (self.count - 1) * (length + SD) + length / 2

        # fingers and gate bar
        for index in range(self.count):
            left = diff_x0 + SD + index * (length + SD)
            box(cell, "poly", left, -0.15, left + length, finger + 0.7)
            square(cell, "licon", left + length / 2, finger + 0.5, 0.17)
        box(cell, "poly", gate_x - 0.25, finger + 0.3, last + max(length / 2, 0.17), finger + 0.7)
        square(cell, "licon", gate_x, finger + 0.5, 0.17)
        box(cell, "li", gate_x - 0.2, finger + 0.34, last + 0.2, finger + 0.66)
        box(cell, "npc", gate_x - 0.3, finger + 0.315, last + 0.3, finger + 0.685)
        square(cell, "mcon", gate_x, finger + 0.5, 0.17)
        risers.append((gate_x, finger + 0.5 - 0.16, self.gate))

        # source and drain strips
        count = max(1, int((finger - 0.2 - 0.17) / 0.5) + 1)
        first = (finger - (count - 1) * 0.5) / 2
        for index in range(self.count + 1):
            center = diff_x0 + SD / 2 + index * (length + SD)
            for row in range(count):
                square(cell, "licon", center, first + row * 0.5, 0.17)
                square(cell, "mcon", center, first + row * 0.5, 0.17)
            box(cell, "li", center - 0.085, first - 0.165, center + 0.085, first + (count - 1) * 0.5 + 0.165)
            net = self.source if index % 2 == 0 else self.drain
            risers.append((center, first - 0.145, net))
        return diff_x0, diff_x0 + self.width


class Mim:
    """A cap_mim_m3_1 with its bottom plate reached left and its top plate right, both on met1."""

    def __init__(self, name, top, bottom, size):
        self.name, self.top_net, self.bottom_net, self.size = name, top, bottom, size
        self.top = size + 0.14

    def span(self):
        return self.size + 3.6

    def draw(self, cell, x0, risers):
        size = self.size
        left = x0 + 1.4
        box(cell, "capm", left, 0, left + size, size)
        box(cell, "met3", left - 0.14, -0.14, left + size + 0.14, size + 0.14)
        box(cell, "met3", left - 1.3, -0.14, left, 0.6)
        stack(cell, left - 0.9, 0.3, 1, 3)
        risers.append((left - 0.9, 0.14, self.bottom_net))
        vias_top(cell, left, 0, size)
        box(cell, "met4", left, 0, left + size, size)
        box(cell, "met4", left + size, 0, left + size + 2.0, 0.6)
        stack(cell, left + size + 1.7, 0.3, 1, 4)
        risers.append((left + size + 1.7, 0.14, self.top_net))


def vias_top(cell, x0, y0, size, pitch=2.0):
    count = max(1, int((size - 0.68) / pitch) + 1)
    first = (size - (count - 1) * pitch) / 2
    for i in range(count):
        for j in range(count):
            square(cell, "via3", x0 + first + i * pitch, y0 + first + j * pitch, 0.2)


def tap_ring(cell, x0, y0, x1, y1, implant):
    """A tap ring 0.5 wide inside the given box, on li all round and on met1 along the bottom."""
    sides = [(x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1), (x0, y0, x0 + 0.5, y1), (x1 - 0.5, y0, x1, y1)]
    for index, (a, b, c, d) in enumerate(sides):
        box(cell, "tap", a, b, c, d)
        box(cell, implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        box(cell, "li", a + 0.08, b + 0.08, c - 0.08, d - 0.08)
        horizontal = index < 2
        length = (c - a) if horizontal else (d - b)
        count = int((length - 0.6) / 0.5) + 1
        for step in range(count):
            if horizontal:
                x, y = a + 0.3 + step * 0.5, (b + d) / 2
            else:
                x, y = (a + c) / 2, b + 0.3 + step * 0.5
            if not horizontal and (y < b + 0.75 or y > d - 0.75):
                continue
            square(cell, "licon", x, y, 0.17)
            if index == 0:
                square(cell, "mcon", x, y, 0.17)
    box(cell, "met1", x0 + 0.1, y0 + 0.02, x1 - 0.1, y0 + 0.48)


class Region:
    """Devices of one kind side by side inside their body tap ring."""

    def __init__(self, kind, body, devices, guard=None):
        self.kind, self.body, self.devices, self.guard = kind, body, devices, guard

    @property
    def high_voltage(self):
        return self.kind in ("nhv", "phv", "dnw")

    @property
    def in_nwell(self):
        return self.kind in ("plv", "phv")

    def span(self):
        if self.kind == "mim":
            return sum(device.span() for device in self.devices) + 0.4 * (len(self.devices) - 1)
        return 1.7 + sum(device.span() + 0.7 for device in self.devices)

    def top(self):
        return max(device.top for device in self.devices)

    def draw(self, cell, x0, risers):
        x = x0
        if self.kind == "mim":
            for device in self.devices:
                device.draw(cell, x, risers)
                x += device.span() + 0.4
            return
        high = max(device.finger for device in self.devices)
        x = x0 + 1.2
        diff_left, diff_right = None, None
        for device in self.devices:
            left, right = device.draw(cell, x, risers)
            diff_left = left if diff_left is None else diff_left
            diff_right = right
            x += device.span() + 0.7
        x1 = x0 + self.span()
        ring_top = high + 1.5

        # body ring
        tap_implant = "nsdm" if self.in_nwell else "psdm"
        tap_ring(cell, x0 - 0.05, -1.1, x1 + 0.05, ring_top, tap_implant)
        risers.append((x0 + 0.2, -1.0, self.body))

        # implants and wells
        device_implant = "psdm" if self.in_nwell else "nsdm"
        box(cell, device_implant, diff_left - 0.125, -0.3, diff_right + 0.125, high + 0.125)
        if self.kind in ("nhv", "dnw"):
            box(cell, "hvntm", diff_left - 0.185, -0.185, diff_right + 0.185, high + 0.185)
        outer = (x0 - 0.05, -1.1, x1 + 0.05, ring_top)
        if self.in_nwell:
            outer = (x0 - 0.6, -1.7, x1 + 0.6, ring_top + 0.6)
            box(cell, "nwell", *outer)
        if self.kind == "dnw":
            dnw = (x0 - 1.5, -2.6, x1 + 1.5, ring_top + 1.7)
            box(cell, "dnwell", *dnw)
            box(cell, "nwell", dnw[0] - 0.5, dnw[1] - 0.5, dnw[2] + 0.5, dnw[1] + 1.1)
            box(cell, "nwell", dnw[0] - 0.5, dnw[3] - 1.1, dnw[2] + 0.5, dnw[3] + 0.5)
            box(cell, "nwell", dnw[0] - 0.5, dnw[1] - 0.5, dnw[0] + 1.1, dnw[3] + 0.5)
            box(cell, "nwell", dnw[2] - 1.1, dnw[1] - 0.5, dnw[2] + 0.5, dnw[3] + 0.5)

            # ring tap, on the stage input like the p-well
            tap_ring(cell, dnw[0] + 0.05, dnw[1] + 0.05, dnw[2] - 0.05, dnw[3] - 0.05, "nsdm")
            risers.append((x0 - 0.35, dnw[1] + 0.15, self.body))
            outer = (dnw[0] - 0.5, dnw[1] - 0.5, dnw[2] + 0.5, dnw[3] + 0.5)

        # substrate guard ring
        if self.guard:
            guard = (outer[0] - 1.1, outer[1] - 1.1, outer[2] + 1.1, outer[3] + 1.1)
            tap_ring(cell, *guard, "psdm")
            risers.append((guard[0] + 0.25, guard[1] + 0.1, self.guard))
            outer = guard
        if self.high_voltage:
            box(cell, "hvi", outer[0] - 0.6, outer[1] - 0.6, outer[2] + 0.6, outer[3] + 0.6)


class Row:
    """Regions in a line, with one met2 track per net above them and met1 risers to the tracks."""

    def __init__(self, name, regions, gaps=None, mirrored=()):
        self.cell = layout.create_cell(name)
        self.regions = regions
        self.mirrored = mirrored
        self.gaps = gaps or [3.0] * (len(regions) - 1)
        self.extend = {}
        self.risers = []
        x = 0.0
        self.origins = []
        for index, region in enumerate(regions):
            self.origins.append(x)
            x += region.span() + (self.gaps[index] if index < len(self.gaps) else 0)
        self.width = x
        self.channel = max(region.top() for region in regions) + 0.8

    def draw(self, order=None, widths=None, reach=None):
        # regions, the mirrored ones as flipped subcells
        for index, (region, x) in enumerate(zip(self.regions, self.origins)):
            if index not in self.mirrored:
                region.draw(self.cell, x, self.risers)
                continue
            part = layout.create_cell(f"{self.cell.name}_{index}")
            risers = []
            region.draw(part, 0.0, risers)
            span = region.span()
            trans = db.DTrans(db.DTrans.M90, db.DVector(x + span, 0))
            self.cell.insert(db.DCellInstArray(part.cell_index(), trans))
            self.risers += [(snap(x + span - rx), ry, net) for rx, ry, net in risers]

        # tracks
        nets = []
        for _, _, net in self.risers:
            if net not in nets:
                nets.append(net)
        if order:
            nets = [net for net in order if net in nets] + [net for net in nets if net not in order]
        self.widths = {net: (widths or {}).get(net, TRACK_WIDTH) for net in nets}
        self.track = {}
        y = self.channel
        for net in nets:
            self.track[net] = snap(y + self.widths[net] / 2)
            y += self.widths[net] + TRACK_GAP

        # risers
        xs = sorted(x for x, _, _ in self.risers)
        for a, b in zip(xs, xs[1:]):
            assert b - a >= RISER + 0.14 - 1e-6, (self.cell.name, a, b)
        # A riser may run on past its track to its partner's, so that both branches' risers
        # are alike in length and in what they cross.
        reach = reach or {}
        for x, y, net in self.risers:
            y_track = self.track[net]
            y_end = max(y_track, self.track.get(reach.get(net), y_track))
            box(self.cell, "met1", x - RISER / 2, y, x + RISER / 2, y_end + 0.16)
            square(self.cell, "via1", x, y_track, 0.15)

        for net, y in self.track.items():
            points = [x for x, _, n in self.risers if n == net] + self.extend.get(net, [])
            half = self.widths[net] / 2
            box(self.cell, "met2", min(points) - 0.2, y - half, max(points) + 0.2, y + half)


# drivers

def clock_driver(name, gate_size):
    if gate_size:
        shifter_n, shifter_p = 3, 1.5
        pn, pp, nn, np_, out_n, out_p = 2, 8, 4, 2, 24, 60
    else:
        shifter_n, shifter_p = 8, 4
        pn, pp, nn, np_, out_n, out_p = 10, 40, 16, 8, 120, 300
    regions = [
        Region("nlv", "vss", [Mos("Mcn", "nlv", "in_b", "in", "vss", 1, 0.15)]),
        Region("plv", "vdd", [Mos("Mcp", "plv", "in_b", "in", "vdd", 2, 0.15)]),
        Region("mim", None, [Mim("Cshift", "shift", "vss", 3.8)]),
        Region("nhv", "vss", [
            Mos("Mln1", "nhv", "shift_b", "in", "vss", shifter_n, 0.5),
            Mos("Mln2", "nhv", "shift", "in_b", "vss", shifter_n, 0.5),
            Mos("M2pn", "nhv", "gate_p", "shift_b", "vss", pn, 0.5),
            Mos("M2nn", "nhv", "gate_n", "shift_b", "vss", nn, 0.5),
            Mos("M3n", "nhv", "out", "gate_n", "vss", out_n, 0.5),
        ]),
        Region("phv", "vddh", [
            Mos("Mlp1", "phv", "shift_b", "shift", "vddh", shifter_p, 0.5),
            Mos("Mlp2", "phv", "shift", "shift_b", "vddh", shifter_p, 0.5),
            Mos("M2pp", "phv", "gate_p", "shift_b", "vddh", pp, 0.5),
            Mos("M2np", "phv", "gate_n", "shift_b", "vddh", np_, 0.5),
            Mos("M3p", "phv", "out", "gate_p", "vddh", out_p, 0.5),
        ]),
    ]
    return Row(name, regions, [3.0, 3.0, 3.0, 4.0])


def segment_driver(name):
    regions = [
        Region("nlv", "vss", [
            Mos("Mmain_n", "nlv", "main_b", "main", "vss", 1, 0.15),
            Mos("Mseg_n", "nlv", "segment_b", "segment", "vss", 1, 0.15),
        ]),
        Region("plv", "vdd", [
            Mos("Mmain_p", "plv", "main_b", "main", "vdd", 2, 0.15),
            Mos("Mseg_p", "plv", "segment_b", "segment", "vdd", 2, 0.15),
        ]),
        Region("mim", None, [
            Mim("Cmain_shift", "main_shift", "vss", 3.8),
            Mim("Csegment_shift", "segment_shift", "vss", 3.8),
        ]),
        Region("phv", "vdd", [Mos("Mfloor_p", "phv", "floor_gate", "gate_n", "vdd", 2, 0.5)]),
        Region("nhv", "vss", [
            Mos("Mln1", "nhv", "main_shift_b", "main", "vss", 8, 0.5),
            Mos("Mln2", "nhv", "main_shift", "main_b", "vss", 8, 0.5),
            Mos("Msn1", "nhv", "segment_shift_b", "segment", "vss", 8, 0.5),
            Mos("Msn2", "nhv", "segment_shift", "segment_b", "vss", 8, 0.5),
            Mos("M2pn", "nhv", "gate_p", "segment_shift_b", "vss", 1.5, 0.5),
            Mos("M2nn", "nhv", "gate_n", "main_shift_b", "vss", 16, 0.5),
            Mos("Mfloor_n", "nhv", "floor_gate", "gate_n", "vss", 2, 0.5),
            Mos("Mfloor", "nhv", "vddh", "floor_gate", "out", 20, 0.5),
            Mos("M3n", "nhv", "out", "gate_n", "vss", 120, 0.5),
        ]),
        Region("phv", "vddh", [
            Mos("Mlp1", "phv", "main_shift_b", "main_shift", "vddh", 4, 0.5),
            Mos("Mlp2", "phv", "main_shift", "main_shift_b", "vddh", 4, 0.5),
            Mos("Msp1", "phv", "segment_shift_b", "segment_shift", "vddh", 4, 0.5),
            Mos("Msp2", "phv", "segment_shift", "segment_shift_b", "vddh", 4, 0.5),
            Mos("M2pp", "phv", "gate_p", "segment_shift_b", "vddh", 40, 0.5),
            Mos("M2np", "phv", "gate_n", "main_shift_b", "vddh", 8, 0.5),
            Mos("M3p", "phv", "out", "gate_p", "vddh", 300, 0.5),
        ]),
    ]
    return Row(name, regions, [3.0, 3.0, 5.0, 4.0, 4.0])


# switches above the array, branch B in mirrored order

def switches():
    regions = [
        Region("phv", "well_a", guard="vss", devices=[
            Mos("Mout_a", "phv", "out", "pb", "pa", 350, 0.5),
            Mos("Mwell_a1", "phv", "well_a", "out", "pa", 60, 0.5),
            Mos("Mwell_a2", "phv", "well_a", "pa", "out", 60, 0.5),
        ]),
        Region("mim", None, [Mim("Cwell_a", "well_a", "pa", 7.0)]),
        Region("dnw", "in", guard="vss", devices=[
            Mos("Min_a", "dnw", "pa", "na", "in", 40, 0.5),
            Mos("Mrefresh_a", "dnw", "na", "nb", "in", 12, 0.5),
            Mos("Mstart", "dnw", "in", "in", "out", 20, 0.5),
            Mos("Mrefresh_b", "dnw", "nb", "na", "in", 12, 0.5),
            Mos("Min_b", "dnw", "pb", "nb", "in", 40, 0.5),
        ]),
        Region("mim", None, [Mim("Cwell_b", "well_b", "pb", 7.0)]),
        Region("phv", "well_b", guard="vss", devices=[
            Mos("Mout_b", "phv", "out", "pa", "pb", 350, 0.5),
            Mos("Mwell_b1", "phv", "well_b", "out", "pb", 60, 0.5),
            Mos("Mwell_b2", "phv", "well_b", "pb", "out", 60, 0.5),
        ]),
    ]
    return Row("switches", regions, [4.0, 5.0, 5.0, 4.0], mirrored=(3, 4))


# capacitor array

def branch_of(column, row):
    # Checkerboard, except that the gate units of A and B sit side by side in the middle.
    if (column, row) in ((3, 2), (3, 3)):
        return "a"
    if (column, row) in ((4, 2), (4, 3)):
        return "b"
    return "a" if (column + row) % 2 == 0 else "b"


# main units of branch A in the left half; the rest of each branch follows by symmetry
MAIN_PAIRS = [(0, 0), (1, 3), (2, 2), (3, 1), (0, 4)]


def kind_of(column, row):
    if column in (3, 4) and row in (2, 3):
        return "gate"
    branch = branch_of(column, row)
    # Kinds are point-symmetric within a branch and mirrored between branches, so the main
    # and segment units of both branches have their centroid at the array centre.
    if branch == "b":
        column = COLUMNS - 1 - column
    if column > 3:
        column, row = COLUMNS - 1 - column, ROWS - 1 - row
    return "main" if (column, row) in MAIN_PAIRS else "segment"


def unit_x(column):
    return column * PITCH_X + (GAP_MID if column >= 4 else 0.0)


def unit_y(row):
    return row * PITCH_Y


ARRAY_WIDTH = unit_x(COLUMNS - 1) + UNIT
CENTER = ARRAY_WIDTH / 2

BOTTOM_NET = {("a", "main"): "plate_a", ("a", "segment"): "plate_a2", ("a", "gate"): "plate_ga",
              ("b", "main"): "plate_b", ("b", "segment"): "plate_b2", ("b", "gate"): "plate_gb"}
TOP_NET = {("a", "main"): "pa", ("a", "segment"): "pa", ("a", "gate"): "na",
           ("b", "main"): "pb", ("b", "segment"): "pb", ("b", "gate"): "nb"}

# bottom-plate collectors on met3 beside the array, innermost first
COLLECTOR_ORDER = ["plate_a", "plate_a2", "plate_ga"]
COLLECTOR_WIDTH = 2.5
SPINE_WIDTH = 3.0


def mirror_x(x):
    return 2 * CENTER - x


def branch_a(net):
    return net in COLLECTOR_ORDER


def collector_x(net):
    name = net if branch_a(net) else net.replace("_b", "_a").replace("gb", "ga")
    index = COLLECTOR_ORDER.index(name)
    # The innermost collector leaves the channel beside column 0 to branch B's plate spines.
    x = -GAP_X - 1.0 - COLLECTOR_WIDTH / 2 - index * 4.0
    return x if branch_a(net) else mirror_x(x)


TOP_COLLECTOR = {"pa": -8.5, "pb": mirror_x(-8.5)}
TOP_WIDTH = 3.2
GATE_WIRE = {"na": CENTER - 1.1, "nb": CENTER + 1.1}

# Each unit's bottom plate reaches sideways on met3 to a met2 spine in the column gap beside
# it, so that no plate track runs under another unit. Branch A has its spines in the even gaps
# and runs them up to met1 runs above the array; branch B has the odd gaps and the channels
# outside the array, and runs them down. Gap g lies right of column g, and -1 left of column 0.
PLATE_SPINE = 0.4
PLATE_STUB = 0.8
PLATE_RUN = 0.8
RUN_Y = {"plate_a": 1.2, "plate_a2": 3.0, "plate_ga": 4.8,
         "plate_b": -1.2, "plate_b2": -3.0, "plate_gb": -4.8}

# Top plates join their diagonal neighbours through the gap corners, branch A on met4 and B on
# met5 in the left half and the other way round in the right half, so that no top-plate wire
# runs over the other branch's units.
LINK_HALF = {"met4": 0.5, "met5": 0.8}
LINK_REACH = {"met4": 1.0, "met5": 1.6}


def gap_edges(gap):
    left = unit_x(gap) + UNIT if gap >= 0 else -GAP_X
    right = unit_x(gap + 1) if gap < COLUMNS - 1 else ARRAY_WIDTH + GAP_X
    return left, right


def spine_gap(net, column):
    if net in ("plate_ga", "plate_gb"):
        return 3
    return column if (column % 2 == 0) == branch_a(net) else column - 1


def spine_x(net, gap):
    left, right = gap_edges(gap)
    middle = (left + right) / 2
    # The centre gap also carries the gate units' spines, under their met4 gate wires.
    if gap == 3:
        return {"plate_b": left + 1.8, "plate_b2": right - 1.8,
                "plate_ga": GATE_WIRE["na"], "plate_gb": GATE_WIRE["nb"]}[net]
    return middle - 0.5 if net in ("plate_a", "plate_b") else middle + 0.5


def run_y(net):
    array_top = unit_y(ROWS - 1) + UNIT
    return RUN_Y[net] + (array_top if branch_a(net) else 0.0)


def link_layer(branch, gap):
    if gap == 3:
        return "met4" if branch == "a" else "met5"
    left_half = gap < 3
    return "met4" if left_half == (branch == "a") else "met5"


def diagonal_link(cell, layer, gap, row, rising):
    """Top plates joined through the gap corner right of column gap and above row: the lower-left
    unit to the upper-right one when rising, else the lower-right unit to the upper-left one."""
    x1, x2 = gap_edges(gap)
    y1, y2 = unit_y(row) + UNIT, unit_y(row + 1)
    xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
    half, reach = LINK_HALF[layer], LINK_REACH[layer]
    low_x, high_x = (x1, x2) if rising else (x2, x1)

    # A met4 link crosses the corner along the row gap and a met5 link along the column gap, so
    # that where the two branches' links cross, they overlap in one small square.
    if layer == "met4":
        box(cell, layer, x1 - reach, yc - half, x2 + reach, yc + half)
        low_leg = low_x - reach if low_x == x1 else low_x + reach
        high_leg = high_x - reach if high_x == x1 else high_x + reach
        box(cell, layer, low_x, y1 - half, low_leg, yc + half)
        box(cell, layer, high_x, yc - half, high_leg, y2 + half)
        return
    box(cell, layer, xc - half, y1 - reach, xc + half, y2 + reach)
    ends = []
    for x, y_low, y_high in ((low_x, y1 - reach, y1), (high_x, y2, y2 + reach)):
        leg = x - reach if x == x1 else x + reach
        box(cell, layer, leg, y_low, xc + (half if x == x1 else -half), y_high)
        ends.append(((x + leg) / 2, (y_low + y_high) / 2))
    for x, y in ends:
        square(cell, "via4", x, y, 0.8)


def link_plan():
    """Top-plate links of the left half as (gap, row, rising, branch): one spanning tree per branch,
    which crosses the other branch's tree at as few gap corners as we can find."""
    candidates = {"a": [], "b": []}
    for gap in range(3):
        for row in range(ROWS - 1):
            for rising in (True, False):
                ends = [(gap, row), (gap + 1, row + 1)] if rising else [(gap + 1, row), (gap, row + 1)]
                if branch_of(*ends[0]) == branch_of(*ends[1]) and "gate" not in (kind_of(*ends[0]), kind_of(*ends[1])):
                    candidates[branch_of(*ends[0])].append((gap, row, rising, ends))
    # Each round, each tree avoids the corners that the other tree took.
    chosen = {"a": [], "b": []}
    for _ in range(4):
        for branch, other in (("a", "b"), ("b", "a")):
            taken = {(gap, row) for gap, row, _, _ in chosen[other]}
            parent = {}

            def root(node):
                while parent.get(node, node) != node:
                    node = parent[node]
                return node

            chosen[branch] = []
            for gap, row, rising, ends in sorted(candidates[branch], key=lambda link: (link[:2] in taken, link[:3])):
                first, second = root(ends[0]), root(ends[1])
                if first != second:
                    parent[first] = second
                    chosen[branch].append((gap, row, rising, ends))
    return [(gap, row, rising, branch) for branch in chosen for gap, row, rising, _ in chosen[branch]]


def draw_array(top):
    unit = layout.create_cell("mim_unit")
    box(unit, "capm", 0, 0, UNIT, UNIT)
    box(unit, "met4", 0, 0, UNIT, UNIT)
    vias_top(unit, 0, 0, UNIT)

    spines = {}
    for column in range(COLUMNS):
        for row in range(ROWS):
            branch, kind = branch_of(column, row), kind_of(column, row)
            x, y = unit_x(column), unit_y(row)
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))
            bottom = BOTTOM_NET[(branch, kind)]
            net = TOP_NET[(branch, kind)]

            # bottom plate and its stub to the spine, the stubs from either side of a gap at
            # different heights
            box(top, "met3", x - 0.14, y - 0.14, x + UNIT + 0.14, y + UNIT + 0.14)
            gap = spine_gap(bottom, column)
            spine = spine_x(bottom, gap)
            rightward = gap == column
            stub_y = y + UNIT / 2 + (3.0 if rightward else -3.0)
            edge = x + UNIT if rightward else x
            box(top, "met3", edge, stub_y - PLATE_STUB / 2, spine + (0.2 if rightward else -0.2), stub_y + PLATE_STUB / 2)
            square(top, "via2", spine, stub_y, 0.2)
            spines.setdefault((bottom, gap), []).append(stub_y)

            # gate units reach their met4 gate wires
            if kind == "gate":
                wire = GATE_WIRE[net]
                if branch == "a":
                    box(top, "met4", x + UNIT - 1.0, y + 6.0, wire + 0.5, y + UNIT - 6.0)
                else:
                    box(top, "met4", wire - 0.5, y + 6.0, x + 1.0, y + UNIT - 6.0)

    # top-plate links, the right half as the mirror image of the left with the branches swapped
    for gap, row, rising, branch in link_plan():
        diagonal_link(top, link_layer(branch, gap), gap, row, rising)
        partner = "b" if branch == "a" else "a"
        diagonal_link(top, link_layer(partner, COLUMNS - 2 - gap), COLUMNS - 2 - gap, row, not rising)

    # The gate wires take the centre gap above row 2, so the halves join below them.
    diagonal_link(top, link_layer("a", 3), 3, 0, False)
    diagonal_link(top, link_layer("b", 3), 3, 0, True)

    # bottom-plate spines on met2 down or up to their runs on met1
    runs = {}
    for (net, gap), ys in spines.items():
        x = spine_x(net, gap)
        y_run = run_y(net)
        low, high = (min(ys) - 0.3, y_run + PLATE_RUN / 2) if branch_a(net) else (y_run - PLATE_RUN / 2, max(ys) + 0.3)
        box(top, "met2", x - PLATE_SPINE / 2, low, x + PLATE_SPINE / 2, high)
        stack(top, x, y_run, 1, 2, PLATE_SPINE, PLATE_RUN)
        runs.setdefault(net, []).append(x)
    for net, xs in runs.items():
        y_run = run_y(net)
        collector = collector_x(net)
        box(top, "met1", min(xs + [collector]), y_run - PLATE_RUN / 2, max(xs + [collector]), y_run + PLATE_RUN / 2)
        stack(top, collector, y_run, 1, 3, COLLECTOR_WIDTH, PLATE_RUN)

    # top plates to their collectors through the units at the ends of row 4
    for net, column in (("pa", 0), ("pb", COLUMNS - 1)):
        x, y = unit_x(column) + UNIT / 2, unit_y(4) + UNIT / 2
        collector = TOP_COLLECTOR[net]
        box(top, "met5", min(x, collector), y - 1.0, max(x, collector), y + 1.0)
        stack(top, x, y, 4, 5)


def place(top, row, x, y, mirrored=False):
    trans = db.DTrans(db.DTrans.M90 if mirrored else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(row.cell.cell_index(), trans))


def main(path):
    top = layout.create_cell("pump_stage")
    draw_array(top)
    array_top = unit_y(ROWS - 1) + UNIT

    # drivers: A beside the left edge, B as its mirror image
    drivers = [
        (clock_driver("drive_main", False), "plate_a", {"in": "cka"}, 0),
        (segment_driver("drive_segment"), "plate_a2", {"main": "cka", "segment": "cka2"}, 2),
        (clock_driver("drive_gate", True), "plate_ga", {"in": "ga"}, 4),
    ]
    # Every driver ends the same distance from its collector, so the output wires match.
    wire = 10.0
    widths = {"vss": 3.0, "vddh": 3.0, "vdd": 0.8, "out": 3.0}
    placed = []
    for row, plate, inputs, array_row in drivers:
        x0 = collector_x(plate) - wire - row.width - 0.5
        placed.append((row, plate, inputs, x0, array_row))

    spine_left = min(x0 for _, _, _, x0, _ in placed) - 4.0
    spines = {"cka": spine_left, "vdd": spine_left - 4.5, "vddh": spine_left - 9.0, "vss": spine_left - 13.5}
    bus = {"vdd": -9.0, "vddh": -14.5, "vss": -20.0}
    input_left = spine_left - 16.0

    spine_span = {}
    for row, plate, inputs, x0, array_row in placed:
        for net in ("vss", "vddh", "vdd"):
            row.extend[net] = [spines[net] - x0]
        for local, port in inputs.items():
            if port == "cka":
                row.extend[local] = [spines["cka"] - x0]
            else:
                row.extend[local] = [input_left - x0]
        row.extend["out"] = [row.width + 0.3]
        row.draw(["vss", "vddh", "vdd"] + list(inputs) + ["out"], widths)

        # The output track lands in the gap above an array row.
        y0 = unit_y(array_row) + UNIT + 1.1 - row.track["out"]
        place(top, row, x0, y0)
        place(top, row, mirror_x(x0), y0, mirrored=True)

        # output to its collector on met1
        y_out = y0 + row.track["out"]
        for side in (1, -1):
            start = x0 + row.width + 0.3
            end = collector_x(plate)
            if side < 0:
                start, end = mirror_x(start), mirror_x(end)
            stack(top, start, y_out, 1, 2, 1.0, 3.0)
            box(top, "met1", start, y_out - 1.5, end, y_out + 1.5)
            stack(top, end, y_out, 1, 3, COLLECTOR_WIDTH, 3.0)
        spine_span.setdefault(plate, []).append(y_out)

        for net in ("vss", "vddh", "vdd"):
            y = y0 + row.track[net]
            spine_span.setdefault(net, []).append(y)
            for x in (spines[net], mirror_x(spines[net])):
                stack(top, x, y, 2, 3, SPINE_WIDTH, row.widths[net])
        for local, port in inputs.items():
            y = y0 + row.track[local]
            if port == "cka":
                spine_span.setdefault("cka", []).append(y)
                stack(top, spines["cka"], y, 2, 3)
                stack(top, mirror_x(spines["cka"]), y, 2, 3)
            else:
                label(top, "met2", port, input_left + 0.1, y)
                label(top, "met2", port.replace("a", "b"), mirror_x(input_left + 0.1), y)

    # switches above the array
    row = switches()
    x0 = CENTER - row.width / 2
    y0 = array_top + 11.0
    for net in ("pa", "pb"):
        row.extend[net] = [TOP_COLLECTOR[net] - x0]
    for net in ("na", "nb"):
        row.extend[net] = [GATE_WIRE[net] - x0]
    row.extend["vss"] = [spines["vss"] - x0]
    row.draw(["pa", "pb", "na", "nb", "in", "out", "well_a", "well_b", "vss"],
             {"pa": 3.0, "pb": 3.0, "in": 3.0, "out": 3.0, "vss": 1.0, "well_a": 0.8, "well_b": 0.8},
             {"pa": "pb", "na": "nb", "well_a": "well_b"})
    place(top, row, x0, y0)
    stack(top, spines["vss"], y0 + row.track["vss"], 2, 3, SPINE_WIDTH, 1.0)
    spine_span["vss"].append(y0 + row.track["vss"])
    for net in ("pa", "pb"):
        y = y0 + row.track[net]
        x = TOP_COLLECTOR[net]
        stack(top, x, y, 2, 5, TOP_WIDTH, 3.0)
        box(top, "met5", x - TOP_WIDTH / 2, unit_y(4) + UNIT / 2 - 1.0, x + TOP_WIDTH / 2, y + 1.5)
    for net in ("na", "nb"):
        y = y0 + row.track[net]
        x = GATE_WIRE[net]
        stack(top, x, y, 2, 4)
        box(top, "met4", x - 0.5, unit_y(2) + 6.0, x + 0.5, y + 0.25)
    label(top, "met2", "in", CENTER, y0 + row.track["in"])
    label(top, "met2", "out", CENTER, y0 + row.track["out"])

    # clock spines and supply spines down to nested buses under the array
    ys = spine_span["cka"]
    for x in (spines["cka"], mirror_x(spines["cka"])):
        box(top, "met3", x - 0.75, min(ys) - 0.5, x + 0.75, max(ys) + 0.5)
    label(top, "met3", "cka", spines["cka"], min(ys))
    label(top, "met3", "ckb", mirror_x(spines["cka"]), min(ys))
    for net in ("vdd", "vddh", "vss"):
        ys = spine_span[net]
        for x in (spines[net], mirror_x(spines[net])):
            box(top, "met3", x - SPINE_WIDTH / 2, bus[net] - 2.0, x + SPINE_WIDTH / 2, max(ys) + 1.5)
        box(top, "met3", spines[net] - SPINE_WIDTH / 2, bus[net] - 2.0, mirror_x(spines[net]) + SPINE_WIDTH / 2, bus[net] + 2.0)
        label(top, "met3", net, CENTER, bus[net])

    # bottom-plate collectors
    for plate in COLLECTOR_ORDER:
        partner = plate.replace("plate_a", "plate_b").replace("plate_ga", "plate_gb")
        for net, x in ((plate, collector_x(plate)), (partner, mirror_x(collector_x(plate)))):
            ys = spine_span[plate]
            if branch_a(net):
                low, high = min(ys) - 1.5, run_y(net) + PLATE_RUN / 2
            else:
                low, high = run_y(net) - PLATE_RUN / 2, max(ys) + 1.5
            box(top, "met3", x - COLLECTOR_WIDTH / 2, low, x + COLLECTOR_WIDTH / 2, high)

    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pump_stage.gds")
