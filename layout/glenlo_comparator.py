#!/usr/bin/env python3
# Glenlo comparator layout: the kit's PCells and wires at fixed coordinates; --png redraws its picture.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from glenlo_core import ROOT, Drawing, Mos, new_layout, write_gds, write_png  # noqa: E402

# Floorplan, in um. The input pair fills the bottom in two mirrored rows with a bus channel
# between them. Above it stand the cross-coupled PMOS and the tail switch, a channel of Metal3
# tracks (C1), the cross-coupled and reset NMOS, the vss rail, the output inverters, latch and
# clock buffer with their own channel (C2), and the top vdig rail. The a side of every pair
# is the mirror image of the b side about the centre line.
PAIR_UNIT = ("pmos", 4.0, 0.5, 2)
PAIR_PITCH = 2.4
PAIR_ROWS = ("ABBAABBAABBA", "BAABBAABBAAB")
PAIR_UNITS = len(PAIR_ROWS[0]) + 2
CENTRE = ((PAIR_UNITS - 1) * PAIR_PITCH + 2.06) / 2
PAIR_MIDDLE = 5.0                       # the rows mirror about this line

# pair rows, in the lower row's frame. Each row's own drains take the inner bus, so xa and xb
# each have one bus beside the tail bus and one outside.
INNER_LINE = (2.25, 2.55)
OUTER_LINE = (-0.55, -0.25)
PAIR_RAIL = (-1.8, -0.8)
OUTER_BUS = (3.0, 3.5)
INNER_BUS = (3.8, 4.3)
TAIL_BUS = (4.6, 5.4)
COLUMN_HALF = 0.15
COLUMN_X = {"inp": -1.2, "xa": -2.2, "inn": 2 * CENTRE + 1.2, "xb": 2 * CENTRE + 2.2}
LEFT = -4.8
RIGHT = 2 * CENTRE - LEFT
BOTTOM = -3.6
STRAP_X = -4.2
TAPS = [round(CENTRE + 4.8 * step, 3) for step in range(-4, 5)]   # mirrored like the rest

# Upper rows: origin y of each frame, and the two channels. A track of a net that one side
# alone uses is split at the centre line, so that the a side's net runs on the left half and
# the b side's on the right (x: xa | xb, out: outa | outb, out~: outb | outa, set, n1). The
# order keeps apart the tracks that switch the opposite way at once (an input and the output
# of one gate, cmp and cmpb, outa and outb), whose coupling would slow the decision.
ROW_P = 12.3
TRACK_PITCH = 0.8
TRACK_HALF = 0.15
C1_FIRST = 15.6
C1_TRACKS = ["tail", None, "out", None, "out~", None, "clki", "x"]
ROW_N = 26.4
VSS_RAIL = (0.5, 2.2)                   # above row N, in its mirrored frame as -2.2 to -0.5
ROW_LN = ROW_N + 2.7
C2_FIRST = 31.5
C2_TRACKS = ["out", "n1", "set", "clki", "cmpb", "clk", "cmp", "clkb"]
ROW_LP = 40.3
TOP_RAIL = (0.5, 1.5)                   # above row LP, in its mirrored frame
TOP = ROW_LP + 2.6
GAP = 0.6
GATE_SHIFT = 0.6                        # room for a gate column at a device's left
CENTRE_GAP = 1.6                        # room for the crossover of outa and outb
SPLIT = {"x", "out", "out~", "set", "n1"}
CROSS_X = 0.45

# Links between the channels on Metal5, and the two pins at the top edge, each at the column
# of a device in row LP that already comes down to that track
LINKS = {"outa": ("xmiap", "gate"), "outb": ("xmibp", "gate"), "clki": None}
TOP_PINS = {"clk": None, "cmp": ("xmq1p", 1)}

# name, PCell, w, l, ng, strip nets from the centre outwards, gate; the a side is drawn mirrored
ROW_P_DEVICES = [
    ("xmtail", "pmos", 4.0, 0.13, 2, ["vdig", "tail", "vdig"], "clki"),
    ("xmlp", "pmos", 8.0, 0.25, 4, ["x", "out", "x", "out", "x"], "out~"),
]
ROW_N_DEVICES = [
    ("xmro", "nmos", 1.0, 0.13, 1, ["vss", "out"], "clki"),
    ("xmrx", "nmos", 1.0, 0.13, 1, ["vss", "x"], "clki"),
    ("xmln", "nmos", 8.0, 0.5, 2, ["vss", "out", "vss"], "out~"),
]
# The clock buffer's output stage is split into mirrored halves next to the centre line, so
# that clki is the same on both sides; its first stage and the latch have no mirror image, and
# each side is listed on its own (None leaves a place empty, a number adds that much room).
# The room before the output inverters keeps their gates, outa and outb, away from the latch's
# columns, whose tracks differ from side to side.
INVERTER_SPACE = 1.2
ROW_LN_DEVICES = {
    "a": [("xmck2na", "nmos", 1.0, 0.13, 1, ["vss", "clki"], "clkb"),
          ("xmck1n", "nmos", 0.5, 0.13, 1, ["vss", "clkb"], "clk"),
          ("xmb1n", "nmos", 1.0, 0.13, 1, ["bn1", "cmpb"], "seta"),
          ("xmb2n", "nmos", 1.0, 0.13, 1, ["vss", "bn1"], "cmp"),
          INVERTER_SPACE,
          ("xmian", "nmos", 0.5, 0.13, 1, ["vss", "seta"], "outa")],
    "b": [("xmck2nb", "nmos", 1.0, 0.13, 1, ["vss", "clki"], "clkb"),
          None,
          ("xmq1n", "nmos", 1.0, 0.13, 1, ["qn1", "cmp"], "setb"),
          ("xmq2n", "nmos", 1.0, 0.13, 1, ["vss", "qn1"], "cmpb"),
          INVERTER_SPACE,
          ("xmibn", "nmos", 0.5, 0.13, 1, ["vss", "setb"], "outb")],
}
ROW_LP_DEVICES = {
    "a": [("xmck2pa", "pmos", 2.0, 0.13, 1, ["vdig", "clki"], "clkb"),
          ("xmck1p", "pmos", 1.0, 0.13, 1, ["vdig", "clkb"], "clk"),
          ("xmb1p", "pmos", 1.0, 0.13, 1, ["vdig", "cmpb"], "seta"),
          ("xmb2p", "pmos", 1.0, 0.13, 1, ["vdig", "cmpb"], "cmp"),
          INVERTER_SPACE,
          ("xmiap", "pmos", 1.0, 0.13, 1, ["vdig", "seta"], "outa")],
    "b": [("xmck2pb", "pmos", 2.0, 0.13, 1, ["vdig", "clki"], "clkb"),
          None,
          ("xmq1p", "pmos", 1.0, 0.13, 1, ["vdig", "cmp"], "setb"),
          ("xmq2p", "pmos", 1.0, 0.13, 1, ["vdig", "cmp"], "cmpb"),
          INVERTER_SPACE,
          ("xmibp", "pmos", 1.0, 0.13, 1, ["vdig", "setb"], "outb")],
}

FRAME_TURN = {(1, 1): (0, False), (1, -1): (0, True), (-1, 1): (180, True), (-1, -1): (180, False)}


class Frame(Drawing):
    """Drawing in local coordinates that land at (x0 + sx x, y0 + sy y), sx and sy being +1 or -1.

    Devices are placed upright in the frame, so the frame's mirror turns them too.
    """

    def __init__(self, parent, x0=0.0, y0=0.0, sx=1, sy=1):
        super().__init__(parent.layout, parent.cell)
        self.device_cells = parent.device_cells
        self.x0, self.y0, self.sx, self.sy = x0, y0, sx, sy

    def gx(self, x):
        return round(self.x0 + self.sx * x, 4)

    def gy(self, y):
        return round(self.y0 + self.sy * y, 4)

    def ly(self, y):
        return round((y - self.y0) * self.sy, 4)

    def box(self, layer, x1, y1, x2, y2):
        super().box(layer, self.gx(x1), self.gy(y1), self.gx(x2), self.gy(y2))

    def place(self, cell, x, y, rotation=0, mirror=False):
        rotation, mirror = FRAME_TURN[(self.sx, self.sy)]
        super().place(cell, self.gx(x), self.gy(y), rotation, mirror)


class Channel:
    """Metal3 tracks; columns reach them on Metal2 from below or Metal4 from above."""

    def __init__(self, drawing, first, slots):
        # a slot of None is left empty
        self.drawing = drawing
        self.y = {slot: round(first + TRACK_PITCH * index, 3) for index, slot in enumerate(slots) if slot}
        self.spans = {}

    @staticmethod
    def slot(net, side):
        """Track of a net on side a (left) or b (right)."""
        if net in ("xa", "xb"):
            return "x"
        if net in ("outa", "outb"):
            return "out" if net[-1] == side else "out~"
        if net in ("seta", "setb"):
            return "set"
        if net in ("bn1", "qn1"):
            return "n1"
        return net

    def track(self, net, side):
        slot = self.slot(net, side)
        return slot, self.y[slot]

    def extend(self, net, side, x1, x2):
        slot = self.slot(net, side)
        key = (slot, side if slot in SPLIT else None)
        low, high = self.spans.get(key, (min(x1, x2), max(x1, x2)))
        self.spans[key] = (min(low, x1, x2), max(high, x1, x2))

    def reach(self, frame, side, net, x1, y1, x2, y2, layer):
        """Pad from Metal1 up to layer over the local box, then a column of layer to the net's track."""
        frame.stack("Metal1", layer, x1, y1, x2, y2)
        slot, track = self.track(net, side)
        low, high = frame.ly(track - TRACK_HALF), frame.ly(track + TRACK_HALF)
        frame.box(layer, x1, min(y1, low, high), x2, max(y2, low, high))
        via = "Via2" if layer == "Metal2" else "Via3"
        frame.via_array(via, x1, min(low, high), x2, max(low, high))
        self.extend(net, side, frame.gx(x1), frame.gx(x2))

    def link(self, net, x, top):
        """Metal5 from the net's track at x to y = top, with the stack at the track."""
        side = "a" if x < CENTRE else "b"
        slot, track = self.track(net, side)
        # the Metal4 pad is taller than the track to meet the Metal4 minimum area
        self.drawing.via_array("Via3", x - 0.145, track - TRACK_HALF, x + 0.145, track + TRACK_HALF)
        self.drawing.stack("Metal4", "Metal5", x - 0.145, track - 0.25, x + 0.145, track + 0.25)
        self.drawing.box("Metal5", x - 0.145, min(track - 0.25, top), x + 0.145, max(track + 0.25, top))
        self.extend(net, side, x - 0.145, x + 0.145)

    def draw(self):
        for (slot, side), (x1, x2) in self.spans.items():
            y = self.y[slot]
            # at least 0.6 um long, for the Metal3 minimum area
            middle = (x1 + x2) / 2
            x1, x2 = min(x1, middle - 0.3), max(x2, middle + 0.3)
            self.drawing.box("Metal3", x1, y - TRACK_HALF, x2, y + TRACK_HALF)


COLUMNS = {}


def column_device(frame, side, channel, layer, x, device, rail, rail_edge):
    """One MOS with its rail strips down to the rail and every other terminal up to the channel."""
    name, pcell, width, length, fingers, nets, gate = device

    # The gate column stands beside a rail strip where there is one, at the left unless the
    # last strip is on the rail. Beside the drain, its coupling to the drain is multiplied by
    # the stage's gain, which loaded outa and outb through the output inverters.
    left = nets[-1] != rail
    mos = Mos(frame, pcell, width, length, fingers, x + (GATE_SHIFT if left else 0.0), 0.0)
    for index, net in enumerate(nets):
        if net == rail:
            mos.strips_to([index], rail_edge)
        else:
            centre = mos.centre(index)
            channel.reach(frame, side, net, centre - 0.145, 0.1, centre + 0.145, mos.top - 0.1, layer)
            COLUMNS[(name, index)] = frame.gx(centre)
    if left:
        column = mos.strip(0)[0] - 0.45
        mos.gate_pad(left=column - 0.145)
    else:
        column = mos.strip(fingers)[1] + 0.45
        mos.gate_pad(right=column + 0.145)
    COLUMNS[(name, "gate")] = frame.gx(column)
    # 0.52 um tall, so the pads of a Metal4 stack meet the Metal2 and Metal3 minimum area
    channel.reach(frame, side, gate, column - 0.145, mos.top + 0.2, column + 0.145, mos.top + 0.72, layer)
    return round(x + device_width(device), 3)


def side_nets(device, side):
    """Nets of one side of a mirrored pair: x, out and out~ become xa, outa and outb on side a."""
    other = "b" if side == "a" else "a"
    names = {"x": "x" + side, "out": "out" + side, "out~": "out" + other}
    name, pcell, width, length, fingers, nets, gate = device
    return (name + side, pcell, width, length, fingers, [names.get(net, net) for net in nets],
            names.get(gate, gate))


def unit_gate(frame, x, inner):
    """Poly bar joining a pair unit's two fingers, on the inner or the outer side, with contacts."""
    centres = [x + 0.59, x + 1.47]
    poly, contact = ((2.18, 2.62), (2.32, 2.48)) if inner else ((-0.62, -0.18), (-0.48, -0.32))
    frame.box("GatPoly", x + 0.34, poly[0], x + 1.72, poly[1])
    for centre in centres:
        frame.box("Cont", centre - 0.08, contact[0], centre + 0.08, contact[1])


def draw_pair_row(frame, pattern, inner_net, outer_net, buses):
    """One row of the input pair: dummy, twelve two-finger units, dummy, with its gate lines and buses."""
    units = [None] + list(pattern) + [None]
    for index, role in enumerate(units):
        x = index * PAIR_PITCH
        name, width, length, fingers = PAIR_UNIT
        mos = Mos(frame, name, width, length, fingers, x, 0.0)

        # dummy: gate, source and drain to the rail
        if role is None:
            mos.strips_to([0, 1, 2], PAIR_RAIL[1] - 0.05)
            unit_gate(frame, x, inner=False)
            frame.box("Metal1", x + 0.46, OUTER_LINE[0], x + 1.60, OUTER_LINE[1])
            continue

        net = "inp" if role == "A" else "inn"
        unit_gate(frame, x, inner=(net == inner_net))
        drain = "xa" if role == "A" else "xb"
        for strip, bus in ((0, TAIL_BUS), (1, buses[drain]), (2, TAIL_BUS)):
            left, right = mos.strip_via(strip, top=bus[1])
            frame.via_array("Via2", left, bus[0], right, bus[1])

    first, last = PAIR_PITCH + 0.46, len(pattern) * PAIR_PITCH + 1.60

    # inner gate line on Metal1, straight out over the dummy to its column
    column = COLUMN_X[inner_net]
    frame.box("Metal1", min(first, column - COLUMN_HALF), INNER_LINE[0],
              max(last, column + COLUMN_HALF), INNER_LINE[1])
    frame.via_array("Via1", column - COLUMN_HALF, INNER_LINE[0], column + COLUMN_HALF, INNER_LINE[1])

    # outer gate line: Metal1 over the units, then Metal2 over the dummy to its column
    column = COLUMN_X[outer_net]
    frame.box("Metal1", first, OUTER_LINE[0], last, OUTER_LINE[1])
    end = (first, first + 0.4) if column < first else (last - 0.4, last)
    frame.via_array("Via1", end[0], OUTER_LINE[0], end[1], OUTER_LINE[1])
    frame.box("Metal2", min(end[0], column - COLUMN_HALF), OUTER_LINE[0],
              max(end[1], column + COLUMN_HALF), OUTER_LINE[1])

    # drain buses the whole width, each down to its own column
    for net, bus in buses.items():
        column = COLUMN_X[net]
        frame.box("Metal3", COLUMN_X["xa"] - COLUMN_HALF, bus[0], COLUMN_X["xb"] + COLUMN_HALF, bus[1])
        frame.via_array("Via2", column - COLUMN_HALF, bus[0], column + COLUMN_HALF, bus[1])

    # vdig rail with its well taps
    frame.box("Metal1", LEFT + 0.3, PAIR_RAIL[0], RIGHT - 0.3, PAIR_RAIL[1])
    for tap in TAPS:
        frame.device("ntap1", {"w": "1u", "l": "1u"}, tap - 0.5, PAIR_RAIL[0])


def draw_pair(drawing):
    lower = Frame(drawing)
    upper = Frame(drawing, y0=2 * PAIR_MIDDLE, sy=-1)
    draw_pair_row(lower, PAIR_ROWS[0], "inp", "inn", {"xa": INNER_BUS, "xb": OUTER_BUS})
    draw_pair_row(upper, PAIR_ROWS[1], "inn", "inp", {"xa": OUTER_BUS, "xb": INNER_BUS})
    drawing.box("Metal3", PAIR_PITCH - 0.2, TAIL_BUS[0], PAIR_PITCH * len(PAIR_ROWS[0]) + 2.26, TAIL_BUS[1])

    # input columns from the pins at the bottom edge to the upper row's outer line
    top = 2 * PAIR_MIDDLE - OUTER_LINE[0]
    for net in ("inp", "inn"):
        x = COLUMN_X[net]
        drawing.box("Metal2", x - COLUMN_HALF, BOTTOM, x + COLUMN_HALF, top)
        drawing.label("Metal2", net, x, BOTTOM + 0.3, 0.3)

    # both vdig rails joined at the ends
    for x in (LEFT + 0.3, RIGHT - 0.9):
        drawing.box("Metal1", x, PAIR_RAIL[0], x + 0.6, 2 * PAIR_MIDDLE - PAIR_RAIL[0])

    drawing.box("NWell", LEFT, BOTTOM + 0.6, RIGHT, ROW_P + 2.7)


def device_width(device):
    """Room that column_device takes for one device, gap included."""
    name, pcell, width, length, fingers, nets, gate = device
    return round(fingers * (length + 0.38) + 0.23 + 0.45 + 0.145 + GAP, 3)


def draw_row(drawing, channel, layer, y0, sy, devices, rail, rail_edge):
    """A row in two frames mirrored about the centre line, each placed outwards from the middle."""
    sides = {side: devices[side] if isinstance(devices, dict) else [side_nets(device, side) for device in devices]
             for side in ("a", "b")}
    # Each place in the row is as wide as the wider of its two devices, so that the devices
    # after an unlike pair still stand at mirrored places.
    places = [pair[0] if isinstance(pair[0], float) else max(device_width(device) for device in pair if device)
              for pair in zip(sides["a"], sides["b"])]
    for side, sx in (("a", -1), ("b", 1)):
        frame = Frame(drawing, x0=CENTRE, y0=y0, sx=sx, sy=sy)
        x = CENTRE_GAP / 2
        for device, place in zip(sides[side], places):
            if device and not isinstance(device, float):
                column_device(frame, side, channel, layer, x, device, rail, rail_edge)
            x = round(x + place, 3)


def draw_upper(drawing):
    c1 = Channel(drawing, C1_FIRST, C1_TRACKS)
    c2 = Channel(drawing, C2_FIRST, C2_TRACKS)

    draw_row(drawing, c1, "Metal2", ROW_P, 1, ROW_P_DEVICES, "vdig", -0.6)
    draw_row(drawing, c1, "Metal4", ROW_N, -1, ROW_N_DEVICES, "vss", -VSS_RAIL[0] - 0.1)
    draw_row(drawing, c2, "Metal2", ROW_LN, 1, ROW_LN_DEVICES, "vss", -(ROW_LN - ROW_N - VSS_RAIL[1]) - 0.1)
    draw_row(drawing, c2, "Metal4", ROW_LP, -1, ROW_LP_DEVICES, "vdig", -TOP_RAIL[0] - 0.1)

    # xa and xb columns from the pair's buses up to their tracks
    for net, side in (("xa", "a"), ("xb", "b")):
        x = COLUMN_X[net]
        track = c1.y["x"]
        drawing.box("Metal2", x - COLUMN_HALF, OUTER_BUS[0], x + COLUMN_HALF, track + TRACK_HALF)
        drawing.via_array("Via2", x - COLUMN_HALF, track - TRACK_HALF, x + COLUMN_HALF, track + TRACK_HALF)
        c1.extend(net, side, x - COLUMN_HALF, x + COLUMN_HALF)

    # tail: Metal4 down from its track to the pair's tail bus over each tail switch's drain
    track = c1.y["tail"]
    for side in ("a", "b"):
        x = COLUMNS[("xmtail" + side, 1)]
        drawing.stack("Metal3", "Metal4", x - 0.145, track - 0.25, x + 0.145, track + 0.25)
        drawing.stack("Metal3", "Metal4", x - 0.145, TAIL_BUS[0], x + 0.145, TAIL_BUS[1])
        drawing.box("Metal4", x - 0.145, TAIL_BUS[0], x + 0.145, track + 0.25)

    # outa and outb change tracks at the centre line as two mirror-image Z shapes, outa on
    # Metal4 and outb on Metal5, each with a Metal3 to Metal5 stack at both ends. Empty slots
    # keep the crossover away from clki and tail, because a few hundredths of a fF from either
    # to one side alone give an offset of a fraction of a mV.
    own, cross = c1.y["out"], c1.y["out~"]
    middle = (own + cross) / 2
    for net, layer, start in (("outa", "Metal4", -CROSS_X), ("outb", "Metal5", CROSS_X)):
        x1, x2 = CENTRE + start, CENTRE - start
        for x, y in ((x1, own), (x2, cross)):
            drawing.via_array("Via3", x - 0.145, y - TRACK_HALF, x + 0.145, y + TRACK_HALF)
            drawing.stack("Metal4", "Metal5", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
        drawing.box(layer, x1 - 0.145, own - 0.25, x1 + 0.145, middle + 0.145)
        drawing.box(layer, min(x1, x2) - 0.145, middle - 0.145, max(x1, x2) + 0.145, middle + 0.145)
        drawing.box(layer, x2 - 0.145, middle - 0.145, x2 + 0.145, cross + 0.25)
        c1.extend(net, "a" if start < 0 else "b", x1 - 0.145, x1 + 0.145)
        c1.extend(net, "b" if start < 0 else "a", x2 - 0.145, x2 + 0.145)

    # C1 to C2 on Metal5, and the top pins
    for net, column in LINKS.items():
        x = COLUMNS[column] if column else CENTRE
        top = c2.track(net, "a" if x < CENTRE else "b")[1]
        c1.link(net, x, top)
        c2.link(net, x, top)
    for net, column in TOP_PINS.items():
        x = COLUMNS[column] if column else CENTRE
        c2.link(net, x, TOP)
        drawing.label("Metal5", net, x, TOP - 0.3, 0.28)

    c1.draw()
    c2.draw()

    # vss rail between rows N and LN, with substrate taps
    low, high = ROW_N + VSS_RAIL[0], ROW_N + VSS_RAIL[1]
    drawing.box("Metal1", LEFT + 0.3, low, RIGHT - 0.3, high)
    for tap in TAPS:
        drawing.device("ptap1", {"w": "1u", "l": "1u"}, tap - 0.5, low + 0.35)
    drawing.label("Metal1", "vss", CENTRE, (low + high) / 2, 0.5)

    # top vdig rail with its well taps, joined to the pair's upper rail at both ends on Metal2
    low, high = ROW_LP + TOP_RAIL[0], ROW_LP + TOP_RAIL[1]
    drawing.box("Metal1", LEFT + 0.3, low, RIGHT - 0.3, high)
    for tap in TAPS:
        drawing.device("ntap1", {"w": "1u", "l": "1u"}, tap - 0.5, low)
    drawing.label("Metal1", "vdig", CENTRE, (low + high) / 2, 0.5)
    pair_rail = (2 * PAIR_MIDDLE - PAIR_RAIL[1], 2 * PAIR_MIDDLE - PAIR_RAIL[0])
    for x in (STRAP_X, 2 * CENTRE - STRAP_X):
        drawing.stack("Metal1", "Metal2", x - 0.3, pair_rail[0], x + 0.3, pair_rail[1])
        drawing.stack("Metal1", "Metal2", x - 0.3, low, x + 0.3, high)
        drawing.box("Metal2", x - 0.3, pair_rail[0], x + 0.3, high)
    drawing.box("NWell", LEFT, ROW_LP - 3.1, RIGHT, TOP + 0.6)


def draw_comparator(layout):
    """Draw glenlo_comparator and return it."""
    cell = layout.create_cell("glenlo_comparator")
    drawing = Drawing(layout, cell)
    draw_pair(drawing)
    draw_upper(drawing)
    return cell


def main():
    layout = new_layout()
    cell = draw_comparator(layout)
    gds_path = os.path.join(ROOT, "build/layout/glenlo_comparator.gds")
    write_gds(layout, cell, gds_path)
    print("glenlo_comparator: %.2f um x %.2f um" % (cell.dbbox().width(), cell.dbbox().height()))
    if "--png" in sys.argv[1:]:
        write_png(gds_path, os.path.join(ROOT, "doc/layout_comparator.png"), 480)


if __name__ == "__main__":
    main()
