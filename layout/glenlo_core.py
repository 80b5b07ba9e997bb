#!/usr/bin/env python3
# Glenlo core layout, drawn from the kit's PCells with hand-drawn wires.
# Run with $PYTHON_EXE (klayout module) or klayout -zz -r, optionally naming the cells to draw;
# with --png it also redraws each cell's picture under doc/.

import os
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_KLAYOUT = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

sys.path.insert(0, os.path.join(KIT_KLAYOUT, "python"))
sys.path.insert(0, os.path.join(KIT_KLAYOUT, "python/pycell4klayout-api/source/python"))

try:
    import pya as db
except ImportError:
    import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "EXTBlock": (111, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
    "Metal4.pin": (50, 2), "Metal5.pin": (67, 2), "TopMetal1.pin": (126, 2),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# Via1 to Via4 are laid on a 0.48 um pitch, which also meets the wider spacing of large arrays
VIA_SIZE = 0.19
VIA_PITCH = 0.48
VIA_ENCLOSURE = 0.05
TOP_VIA_SIZE = 0.42
TOP_VIA_PITCH = 0.84
TOP_VIA_ENCLOSURE = 0.42


def load_kit():
    if not db.Technology.has_technology("sg13g2"):
        tech = db.Technology.create_technology("sg13g2")
        tech.load(os.path.join(KIT_KLAYOUT, "tech/sg13g2.lyt"))
    # The kit's PCell library writes each preprocessed module to the temporary folder under a
    # fixed name and deletes it after loading, so two layout runs at once (two fault builds)
    # race on those files. Each run loads the library through a folder of its own.
    import shutil
    import tempfile
    private = tempfile.mkdtemp(prefix="glenlo_layout_")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)


class Drawing:
    """Shapes in um on one cell, with the kit's devices placed one at a time."""

    # Pin labels are drawn on a cell only when it stands alone: in the core, the cells are
    # placed without them, so that flattening leaves only the core's own port names
    labels = True

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.device_cells = {}

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer_index[layer]).insert(box)

    def label(self, layer, text, x, y, size=1.0):
        if not self.labels:
            return
        pin = layer + ".pin"
        half = size / 2
        self.box(pin, x - half, y - half, x + half, y + half)
        self.cell.shapes(self.layer_index[pin]).insert(db.DText(text, db.DTrans(x, y)))

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    def device(self, name, params, x, y, rotation=0, mirror=False):
        key = (name, tuple(sorted(params.items())))
        if key not in self.device_cells:
            self.device_cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        self.place(self.device_cells[key], x, y, rotation, mirror)

    def via_array(self, via, x1, y1, x2, y2):
        size, pitch, enclosure = VIA_SIZE, VIA_PITCH, VIA_ENCLOSURE
        if via == "TopVia1":
            size, pitch, enclosure = TOP_VIA_SIZE, TOP_VIA_PITCH, TOP_VIA_ENCLOSURE
        columns = max(1, int((x2 - x1 - 2 * enclosure - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - 2 * enclosure - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
        y0 = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                vx = round(x0 + column * pitch, 3)
                vy = round(y0 + row * pitch, 3)
                self.box(via, vx, vy, vx + size, vy + size)

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal pads from bottom to top metal over one rectangle, with the vias between."""
        first, last = METALS.index(bottom), METALS.index(top)
        for level in range(first, last + 1):
            metal = METALS[level]
            if metal == "TopMetal1":
                cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
                half_x, half_y = max((x2 - x1) / 2, 0.82), max((y2 - y1) / 2, 0.82)
                self.box(metal, cx - half_x, cy - half_y, cx + half_x, cy + half_y)
            else:
                self.box(metal, x1, y1, x2, y2)
            if level < last:
                self.via_array(VIAS[level], x1, y1, x2, y2)


class Mos:
    """One kit MOS PCell with its gate contacts drawn above the fingers."""

    def __init__(self, drawing, name, width, length, fingers, x, y):
        self.drawing = drawing
        self.length = length
        self.fingers = fingers
        self.pitch = round(length + 0.38, 3)
        self.x, self.y = x, y
        self.top = round(y + width / fingers, 3)
        params = {"w": "%gu" % width, "l": "%gu" % length, "ng": str(fingers)}
        drawing.device(name, params, x, y)

    def strip(self, index):
        """Metal1 source or drain strip, strips counted from the left from 0."""
        left = self.x + 0.07 + index * self.pitch
        return round(left, 3), round(left + 0.16, 3)

    def centre(self, index):
        left, right = self.strip(index)
        return (left + right) / 2

    def gate_pad(self, left=None, right=None):
        """Poly bar over every finger with one contact each; returns the Metal1 pad."""
        centres = [self.x + 0.34 + self.length / 2 + finger * self.pitch for finger in range(self.fingers)]
        poly_left = min(self.x + 0.34, centres[0] - 0.15)
        poly_right = max(self.x + 0.34 + self.length + (self.fingers - 1) * self.pitch, centres[-1] + 0.15)
        self.drawing.box("GatPoly", poly_left, self.top + 0.18, poly_right, self.top + 0.62)
        for centre in centres:
            self.drawing.box("Cont", centre - 0.08, self.top + 0.32, centre + 0.08, self.top + 0.48)
        pad = [centres[0] - 0.13 if left is None else left, self.top + 0.25,
               centres[-1] + 0.13 if right is None else right, self.top + 0.55]
        self.drawing.box("Metal1", *pad)
        return pad

    def strips_to(self, indices, y):
        """Strips extended on Metal1 to y, below or above the device."""
        for index in indices:
            left, right = self.strip(index)
            if y < self.y:
                self.drawing.box("Metal1", left, y, right, self.y)
            else:
                self.drawing.box("Metal1", left, self.top, right, y)

    def strip_via(self, index, top=None, bottom=None):
        """Via1 column on one strip with a Metal2 strip over it, up to top or down to bottom."""
        centre = self.centre(index)
        x1, x2 = centre - 0.145, centre + 0.145
        y1, y2 = self.y + 0.1, self.top - 0.1
        self.drawing.box("Metal1", x1, y1, x2, y2)
        self.drawing.via_array("Via1", x1, y1, x2, y2)
        self.drawing.box("Metal2", x1, y1 if bottom is None else bottom, x2, y2 if top is None else top)
        return x1, x2


# Detector floorplan, in um
COLUMN_PITCH = 8.0
ROW = ["tp", "tn", "dummy", "on", "off1", "off2", "off3", "dummy", "rn", "rp"]
ROW_CENTRE = COLUMN_PITCH * (len(ROW) - 1) / 2

NPN = {"Nx": 1}
BASE_RESISTOR = {"w": "1u", "l": "38.2u"}
REPLICA_ON_RESISTOR = {"w": "1u", "l": "39u"}
COUPLING_CAP = {"w": "8u", "l": "8u"}
HOLD_CAP = {"w": "36.5u", "l": "36.5u"}
TAP_CAP = {"w": "18u", "l": "18u"}
BLEED = {"w": "10u", "l": "0.5u", "ng": "2"}
DIVIDER_TOP = {"w": "6u", "l": "16.5u"}
DIVIDER_MID = {"w": "6u", "l": "26.75u"}
# xrdbot is drawn as five 31.04 um segments in series, so the divider fits under the row
DIVIDER_BOT_SEGMENT = {"w": "6u", "l": "31.04u"}
DIVIDER_BOT_SEGMENTS = 5

VCC_BUS = (4.4, 5.4)
REF_BUS = (6.0, 7.0)
DET_BUS = (7.6, 8.6)
BLEED_VSS = (9.4, 10.4)
BLEED_Y = 11.0
IBIAS_BUS = (16.9, 17.5)
HOLD_CAP_Y = 19.6
TAPDET_BUS = (-46.2, -45.2)
TAPREF_BUS = (-48.0, -47.0)
RESISTOR_TOP = -4.28
DIVIDER_TOP_Y = -51.0
BOTTOM_VSS = (-88.0, -87.0)
SHIELD_X = (12.5, 59.5)
SHIELD_Y = (-44.5, 3.8)
FEED_LENGTH = 5.4


def column_x(index):
    return COLUMN_PITCH * index


def mirror_x(x, side):
    return x if side > 0 else 2 * ROW_CENTRE - x


def draw_npn_row(drawing):
    for index, role in enumerate(ROW):
        x = column_x(index)
        drawing.device("npn13G2", NPN, x, 0.0)

        # The replica's and dummies' substrate rings are contacted and tied to the shield,
        # which puts a grounded guard between the TX and RX devices
        if role not in ("tp", "tn", "rn", "rp"):
            for side in (-1, 1):
                ring_x = x + 2.9 * side
                for number in range(15):
                    contact_y = -2.5 + 0.36 * number
                    drawing.box("Cont", ring_x - 0.08, contact_y, ring_x + 0.08, contact_y + 0.16)
                drawing.box("Metal1", ring_x - 0.25, -2.6, ring_x + 0.25, 2.88)
                drawing.stack("Metal1", "Metal4", ring_x - 0.25, -2.4, ring_x + 0.25, 2.7)

        if role == "dummy":
            # collector, base and emitter tied on Metal1, then to the shield and a substrate tap
            drawing.box("Metal1", x - 0.975, -1.26, x + 0.975, 1.25)
            drawing.stack("Metal2", "Metal4", x - 0.5, -0.5, x + 0.5, 0.5)
            drawing.box("Metal1", x - 0.3, -4.5, x + 0.3, -1.26)
            drawing.device("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, -5.0)
            continue

        # collector to vcc
        drawing.box("Metal1", x - 0.4, 1.01, x + 0.4, VCC_BUS[0])

        # emitter to det or ref
        bus = REF_BUS if role in ("on", "off1", "off2", "off3") else DET_BUS
        drawing.box("Metal2", x - 0.4, 0.0, x + 0.4, bus[1])
        drawing.via_array("Via2", x - 0.4, bus[0], x + 0.4, bus[1])

        # base resistor below, its far end to tapdet or tapref
        params = REPLICA_ON_RESISTOR if role == "on" else BASE_RESISTOR
        length = float(params["l"][:-1])
        origin_y = RESISTOR_TOP - 0.43 - length
        drawing.device("rppd", params, x - 0.5, origin_y)
        drawing.box("Metal1", x - 0.3, RESISTOR_TOP - 0.3, x + 0.3, -1.1)
        bottom_contact = origin_y - 0.13
        if role == "on":
            drawing.box("Metal1", x - 0.3, TAPREF_BUS[0], x + 0.3, bottom_contact)
            drawing.stack("Metal1", "Metal3", x - 0.3, TAPREF_BUS[0], x + 0.3, TAPREF_BUS[1])
        else:
            drawing.box("Metal1", x - 0.3, TAPDET_BUS[0], x + 0.3, bottom_contact)
            drawing.via_array("Via1", x - 0.3, TAPDET_BUS[0], x + 0.3, TAPDET_BUS[1])

    drawing.box("Metal1", column_x(0) - 3.5, VCC_BUS[0], column_x(len(ROW) - 1) + 3.5, VCC_BUS[1])
    drawing.box("Metal3", column_x(2) - 1.0, REF_BUS[0], column_x(7) + 1.0, REF_BUS[1])
    drawing.box("Metal3", column_x(0) - 1.0, DET_BUS[0], column_x(len(ROW) - 1) + 1.0, DET_BUS[1])
    drawing.box("Metal2", column_x(0) - 0.5, TAPDET_BUS[0], column_x(len(ROW) - 1) + 0.5, TAPDET_BUS[1])


def draw_coupling(drawing, side):
    """Coupling caps of one path: side +1 is TX at the left end, -1 is RX at the right end."""
    # outer device (p) and inner device (n) of the path, by column
    outer = column_x(0) if side > 0 else column_x(len(ROW) - 1)
    inner = column_x(1) if side > 0 else column_x(len(ROW) - 2)
    cap_near = -6.8  # MIM edge nearest the row, left of column 0
    tops = {"p": 5.6, "n": -4.6}
    for polarity, device_x in (("p", outer), ("n", inner)):
        mim_top = tops[polarity]
        left = mirror_x(cap_near - 8.0, side)
        right = mirror_x(cap_near, side)
        origin_x = min(left, right)
        drawing.device("cmim", COUPLING_CAP, origin_x, mim_top - 8.0)

        # port feed on TopMetal1 from the outer edge
        feed_y = mim_top - 4.0
        edge = mirror_x(cap_near - 8.0 - FEED_LENGTH, side)
        plate = mirror_x(cap_near - 8.0 + 0.6, side)
        drawing.box("TopMetal1", edge, feed_y - 1.0, plate, feed_y + 1.0)

        # bottom plate to the base, on Metal5 then down a via stack on the base wire
        plate_edge = mirror_x(cap_near + 0.6, side)
        tab_y = (-3.0, -2.5) if polarity == "p" else (-4.5, -4.0)
        drawing.box("Metal5", plate_edge, tab_y[0], device_x + 0.3 * side, tab_y[1])
        drawing.stack("Metal1", "Metal5", device_x - 0.3, tab_y[0], device_x + 0.3, tab_y[1])


def draw_bleeds(drawing):
    """Eleven bleed and mirror units in one row above the hold buses."""
    ref_units = [25.0, 28.0, 34.0, 37.0, 42.0]
    bias_unit = 45.0
    det_units = [50.0, 53.0, 56.0, 59.0, 62.0]
    for x in ref_units + [bias_unit] + det_units:
        drawing.device("nmos", BLEED, x, BLEED_Y)

        # sources down to the vss rail
        for strip in (0.07, 1.83):
            drawing.box("Metal1", x + strip, BLEED_VSS[1] - 0.1, x + strip + 0.16, BLEED_Y + 0.2)

        # both gate fingers joined above the device, up to ibias
        drawing.box("GatPoly", x + 0.34, BLEED_Y + 5.18, x + 1.72, BLEED_Y + 5.62)
        for finger in (0.51, 1.39):
            drawing.box("Cont", x + finger, BLEED_Y + 5.32, x + finger + 0.16, BLEED_Y + 5.48)
        drawing.box("Metal1", x + 0.3, BLEED_Y + 5.27, x + 1.76, IBIAS_BUS[1])

        if x == bias_unit:
            drawing.box("Metal1", x + 0.95, BLEED_Y + 4.8, x + 1.11, BLEED_Y + 5.3)
            continue

        # drain down to its hold bus
        bus = REF_BUS if x in ref_units else DET_BUS
        drawing.box("Metal1", x + 0.83, BLEED_Y + 0.2, x + 1.23, BLEED_Y + 0.7)
        drawing.via_array("Via1", x + 0.83, BLEED_Y + 0.2, x + 1.23, BLEED_Y + 0.7)
        drawing.box("Metal2", x + 0.83, bus[0], x + 1.23, BLEED_Y + 0.7)
        drawing.via_array("Via2", x + 0.83, bus[0], x + 1.23, bus[1])

    drawing.box("Metal1", ref_units[0] - 4.5, BLEED_VSS[0], det_units[-1] + 6.5, BLEED_VSS[1])
    drawing.box("Metal1", ref_units[0], IBIAS_BUS[0], det_units[-1] + 2.06, IBIAS_BUS[1])

    # substrate taps within the latch-up distance of every unit
    for x in (ref_units[0] - 3.0, bias_unit + 2.8, det_units[-1] + 4.0):
        drawing.device("ptap1", {"w": "1u", "l": "1u"}, x, BLEED_VSS[0])


def draw_hold(drawing):
    """Hold caps side by side, same orientation, with their plates to det and ref."""
    det_left, ref_left = -3.0, 35.5
    drawing.device("cmim", HOLD_CAP, det_left, HOLD_CAP_Y)
    drawing.device("cmim", HOLD_CAP, ref_left, HOLD_CAP_Y)

    # top plates down to the hold buses
    for x, bus in ((14.0, DET_BUS), (44.5, REF_BUS)):
        drawing.stack("Metal3", "TopMetal1", x - 0.5, bus[0], x + 0.5, bus[1])
        drawing.box("TopMetal1", x - 1.0, bus[0], x + 1.0, HOLD_CAP_Y + 1.0)

    # bottom plates down to the bleeds' vss rail
    for x in (20.0, 66.0):
        drawing.box("Metal5", x, BLEED_VSS[0], x + 2.0, HOLD_CAP_Y)
        drawing.stack("Metal1", "Metal5", x, BLEED_VSS[0], x + 2.0, BLEED_VSS[1])


def draw_shield(drawing):
    """Ground plane on Metal4 over the replica and dummies, tied to both vss rails."""
    # two plates joined at the bottom, because Metal4 wider than 30 um needs a slit
    middle = sum(SHIELD_X) / 2
    drawing.box("Metal4", SHIELD_X[0], SHIELD_Y[0], middle - 0.5, SHIELD_Y[1])
    drawing.box("Metal4", middle + 0.5, SHIELD_Y[0], SHIELD_X[1], SHIELD_Y[1])
    drawing.box("Metal4", middle - 0.5, SHIELD_Y[0], middle + 0.5, SHIELD_Y[0] + 2.0)
    drawing.box("Metal4", 20.0, SHIELD_Y[1], 22.0, BLEED_VSS[1])
    drawing.box("Metal4", 13.0, SHIELD_Y[0], 16.0, -52.0)


def draw_divider(drawing):
    """Threshold divider and tap decoupling below the tap buses."""
    # decoupling, top plates up to tapref and tapdet
    decap_top = DIVIDER_TOP_Y - 0.4
    for left, x, bus_layer, bus in ((-14.8, -2.0, "Metal3", TAPREF_BUS),
                                    (5.4, 10.0, "Metal2", TAPDET_BUS)):
        drawing.device("cmim", TAP_CAP, left, decap_top - 18.0)
        drawing.stack(bus_layer, "TopMetal1", x - 0.5, bus[0], x + 0.5, bus[1])
        drawing.box("TopMetal1", x - 1.0, bus[0], x + 1.0, decap_top - 1.0)
        # bottom plate down to the vss rail
        drawing.box("Metal5", left + 2.0, BOTTOM_VSS[0], left + 4.0, decap_top - 17.4)
        drawing.stack("Metal1", "Metal5", left + 2.0, BOTTOM_VSS[0], left + 4.0, BOTTOM_VSS[1])
    # the shield's strip lands on the tapdet decap's bottom plate
    drawing.via_array("Via4", 13.0, -53.5, 16.0, -52.0)
    drawing.box("Metal4", 13.0, -53.5, 16.0, -52.0)

    drawing.box("Metal3", -3.0, TAPREF_BUS[0], 38.5, TAPREF_BUS[1])

    pitch = 8.0
    first = 27.0
    resistors = [DIVIDER_TOP, DIVIDER_MID] + [DIVIDER_BOT_SEGMENT] * DIVIDER_BOT_SEGMENTS
    contacts = []
    for number, params in enumerate(resistors):
        length = float(params["l"][:-1])
        x = first + pitch * number
        origin_y = DIVIDER_TOP_Y - length
        drawing.device("rppd", params, x, origin_y)
        # top and bottom contact rows, Metal1
        contacts.append((x, DIVIDER_TOP_Y + 0.13, DIVIDER_TOP_Y + 0.43, origin_y - 0.43, origin_y - 0.13))

    # xrdtop: top to tapref, bottom to vlevel
    x, top_low, top_high, bottom_low, bottom_high = contacts[0]
    drawing.box("Metal1", x + 2.7, top_low, x + 3.3, TAPREF_BUS[1])
    drawing.stack("Metal1", "Metal3", x + 2.7, TAPREF_BUS[0], x + 3.3, TAPREF_BUS[1])
    drawing.box("Metal1", x + 2.7, bottom_low - 0.6, x + 3.3, bottom_high)
    drawing.via_array("Via1", x + 2.7, bottom_low - 0.6, x + 3.3, bottom_low)
    drawing.box("Metal2", x + 2.7, BOTTOM_VSS[0] - 1.5, x + 3.3, bottom_low)
    drawing.label("Metal2", "vlevel", x + 3.0, BOTTOM_VSS[0] - 1.0, 0.6)

    # xrdmid: top to tapref, bottom back up to tapdet beside it
    x, top_low, top_high, bottom_low, bottom_high = contacts[1]
    drawing.box("Metal1", x + 2.7, top_low, x + 3.3, TAPREF_BUS[1])
    drawing.stack("Metal1", "Metal3", x + 2.7, TAPREF_BUS[0], x + 3.3, TAPREF_BUS[1])
    drawing.box("Metal1", x + 0.02, bottom_low - 0.6, x + 7.5, bottom_high)
    drawing.via_array("Via1", x + 6.7, bottom_low - 0.6, x + 7.5, bottom_high)
    drawing.box("Metal2", x + 6.7, bottom_low - 0.6, x + 7.5, TAPDET_BUS[1])

    # xrdbot: first segment's top to tapdet, then folded through the segments to vss
    x, top_low, top_high, bottom_low, bottom_high = contacts[2]
    drawing.box("Metal1", x + 2.7, top_low, x + 3.3, TAPDET_BUS[1])
    drawing.via_array("Via1", x + 2.7, TAPDET_BUS[0], x + 3.3, TAPDET_BUS[1])
    for number in range(2, 2 + DIVIDER_BOT_SEGMENTS - 1):
        x, top_low, top_high, bottom_low, bottom_high = contacts[number]
        at_bottom = (number - 2) % 2 == 0
        low, high = (bottom_low, bottom_high) if at_bottom else (top_low, top_high)
        drawing.box("Metal1", x + 0.02, low, x + pitch + 5.98, high)
    x, top_low, top_high, bottom_low, bottom_high = contacts[-1]
    drawing.box("Metal1", x + 2.7, BOTTOM_VSS[1], x + 3.3, bottom_high)

    # bottom vss rail with substrate taps
    rail_left, rail_right = -15.4, x + 6.2
    drawing.box("Metal1", rail_left, BOTTOM_VSS[0], rail_right, BOTTOM_VSS[1])
    for tap_x in (-8.0, 12.0, 25.0, 50.0, 74.0):
        drawing.device("ptap1", {"w": "1u", "l": "1u"}, tap_x, BOTTOM_VSS[0])


def draw_pins(drawing):
    top_feed = 5.6 - 4.0
    bottom_feed = -4.6 - 4.0
    left = -6.8 - 8.0 - FEED_LENGTH + 1.0
    right = 2 * ROW_CENTRE - left
    drawing.label("TopMetal1", "txp", left, top_feed, 1.64)
    drawing.label("TopMetal1", "txn", left, bottom_feed, 1.64)
    drawing.label("TopMetal1", "rxp", right, top_feed, 1.64)
    drawing.label("TopMetal1", "rxn", right, bottom_feed, 1.64)
    drawing.label("Metal1", "vcc", column_x(0) - 2.5, sum(VCC_BUS) / 2, 0.8)
    drawing.label("Metal3", "det", column_x(0) - 0.5, sum(DET_BUS) / 2, 0.8)
    drawing.label("Metal3", "ref", column_x(2) - 0.5, sum(REF_BUS) / 2, 0.8)
    drawing.label("Metal1", "ibias", 25.5, sum(IBIAS_BUS) / 2, 0.5)
    drawing.label("Metal1", "vss", -14.5, sum(BOTTOM_VSS) / 2, 0.8)


def draw_detector(layout):
    """Draw glenlo_detector as its own cell and return it."""
    cell = layout.create_cell("glenlo_detector")
    drawing = Drawing(layout, cell)
    draw_npn_row(drawing)
    draw_coupling(drawing, +1)
    draw_coupling(drawing, -1)
    draw_bleeds(drawing)
    draw_hold(drawing)
    draw_shield(drawing)
    draw_divider(drawing)
    draw_pins(drawing)
    return cell


def ring_contacts(drawing, x, y, emitters=1):
    """Contact both sides of an npn13G2's substrate ring, Metal1 strips on each."""
    for ring_x in (x - 2.9, x + 1.85 * (emitters - 1) + 2.9):
        for number in range(15):
            contact_y = y - 2.5 + 0.36 * number
            drawing.box("Cont", ring_x - 0.08, contact_y, ring_x + 0.08, contact_y + 0.16)
        drawing.box("Metal1", ring_x - 0.25, y - 2.6, ring_x + 0.25, y + 2.88)
        yield ring_x


# Amplifier floorplan, in um. The lower row crosses the sides (A B B A), with the p devices
# outside, and the upper row is the same four devices with one more pair at its ends, p at the
# left and n at the right. Positions are in pitches from the lower row's first device.
AMP_PITCH = 25.0
AMP_ROW = ["p", "n", "n", "p"]
AMP_UPPER_ROW = [(-1, "p"), (0, "p"), (1, "n"), (2, "n"), (3, "p"), (4, "n")]
AMP_CENTRE = AMP_PITCH * 1.5 + 8.325
AMP_UPPER_Y = 10.0
AMP_REF_X = -10.0
AMP_BIAS_X = -25.0           # offset of the vb and cascode-base group, left of the end device
AMP_LEFT = -61.0
AMP_PAIR = {"Nx": 10}
AMP_REF = {"Nx": 1}
AMP_REF_RESISTOR = {"w": "0.5u", "l": "17.5u"}
AMP_REF_RESISTOR_TOP = -4.0
AMP_VSS = (-0.7, 0.7)
AMP_MID = {"p": (4.6, 5.4), "n": (6.0, 6.8)}
AMP_VCASI = (7.8, 8.4)
AMP_COLLECTOR = {"p": (16.0, 17.5), "n": (18.5, 20.0)}
AMP_BASE = {"p": (-6.0, -5.0), "n": (-8.0, -7.0)}
AMP_VB_BUS = (-26.0, -25.0)
AMP_VCC = (42.0, 43.0)
AMP_OUTPUT_Y = 24.0
AMP_PORT_Y = (34.0, 36.0)
LOWER_STRAPS = (1.5, 5.0, 11.65, 15.15)
UPPER_STRAPS = (2.5, 8.3, 14.0)
STRAP_RISE = 2.3
NEUTRAL_MIM = 1.7
NEUTRAL_MIM_Y = 12.0
NEUTRAL_STACK = (10.2, 11.2)
OUTPUT_MIM = 16.0
SHUNT_MIM = 9.0


def amp_mirror(x, side):
    return x if side > 0 else 2 * AMP_CENTRE - x


def amp_box(drawing, layer, side, x1, y1, x2, y2):
    drawing.box(layer, amp_mirror(x1, side), y1, amp_mirror(x2, side), y2)


def amp_stack(drawing, bottom, top, side, x1, y1, x2, y2):
    x1, x2 = sorted((amp_mirror(x1, side), amp_mirror(x2, side)))
    drawing.stack(bottom, top, x1, y1, x2, y2)


def amp_span(polarity, offset_left, offset_right):
    """From the first to the last device of one side in either row, plus offsets."""
    positions = [AMP_PITCH * index for index, side in enumerate(AMP_ROW) if side == polarity]
    positions += [AMP_PITCH * index for index, side in AMP_UPPER_ROW if side == polarity]
    return min(positions) + offset_left, max(positions) + offset_right


def draw_amp_pair(drawing):
    """Lower and upper rows, the midpoint links, the bases and the collector buses."""
    for index, polarity in enumerate(AMP_ROW):
        x = AMP_PITCH * index
        drawing.device("npn13G2", AMP_PAIR, x, 0.0)

        # lower emitters and substrate ring to the vss bus
        drawing.via_array("Via2", x - 0.9, AMP_VSS[0], x + 17.55, AMP_VSS[1])
        for ring_x in ring_contacts(drawing, x, 0.0, 10):
            drawing.stack("Metal1", "Metal3", ring_x - 0.25, AMP_VSS[0], ring_x + 0.25, AMP_VSS[1])

        # lower collectors straight up to the upper emitters, linked on Metal3 per side
        mid = AMP_MID[polarity]
        for strap in LOWER_STRAPS:
            left, right = x + strap - 0.5, x + strap + 0.5
            drawing.via_array("Via1", left, 1.02, right, 1.46)
            drawing.box("Metal2", left, 1.02, right, AMP_UPPER_Y)
            drawing.via_array("Via2", left, mid[0], right, mid[1])

        # lower base down to its side's bus
        base = AMP_BASE[polarity]
        centre = x + 8.325
        drawing.box("Metal1", centre - 0.3, base[0], centre + 0.3, -1.02)
        drawing.via_array("Via1", centre - 0.3, base[0], centre + 0.3, base[1])

    lower = {AMP_PITCH * index for index in range(len(AMP_ROW))}
    for index, polarity in AMP_UPPER_ROW:
        x = AMP_PITCH * index
        drawing.device("npn13G2", AMP_PAIR, x, AMP_UPPER_Y)

        # an end device has no lower device under it: its emitter comes down to the Metal3 link
        if x not in lower:
            mid = AMP_MID[polarity]
            for strap in LOWER_STRAPS:
                left, right = x + strap - 0.5, x + strap + 0.5
                drawing.box("Metal2", left, mid[0], right, AMP_UPPER_Y)
                drawing.via_array("Via2", left, mid[0], right, mid[1])

        # upper base down to the vcasi line
        centre = x + 8.325
        drawing.box("Metal1", centre - 0.3, AMP_VCASI[0], centre + 0.3, AMP_UPPER_Y - 1.02)
        drawing.stack("Metal1", "Metal3", centre - 0.3, AMP_VCASI[0], centre + 0.3, AMP_VCASI[1])

        # upper collectors up to their side's bus. Each strap rises on Metal1 first and meets
        # Metal2 1 um above the emitter's Metal2 strap: a strap on the bar itself coupled the
        # collector to the midpoint by about 2 fF a side, and that collector-emitter feedback
        # took Rollett K below 1 near 72 GHz at ff_cold on the extracted core
        bus = AMP_COLLECTOR[polarity]
        for strap in UPPER_STRAPS:
            left, right = x + strap - 0.5, x + strap + 0.5
            drawing.box("Metal1", left, AMP_UPPER_Y + 1.02, right, AMP_UPPER_Y + STRAP_RISE)
            drawing.via_array("Via1", left, AMP_UPPER_Y + STRAP_RISE - 0.5, right, AMP_UPPER_Y + STRAP_RISE)
            drawing.box("Metal2", left, AMP_UPPER_Y + STRAP_RISE - 0.5, right, bus[1])
            drawing.via_array("Via2", left, bus[0], right, bus[1])

    # midpoint links, vcasi line, base buses and collector buses
    last = AMP_PITCH * 3
    for polarity in ("p", "n"):
        left, right = amp_span(polarity, 1.0, 15.65)
        drawing.box("Metal3", left, AMP_MID[polarity][0], right, AMP_MID[polarity][1])
    upper_first = AMP_PITCH * min(index for index, _ in AMP_UPPER_ROW)
    upper_last = AMP_PITCH * max(index for index, _ in AMP_UPPER_ROW)
    drawing.box("Metal3", AMP_BIAS_X - 15.0, AMP_VCASI[0], upper_last + 8.625, AMP_VCASI[1])
    drawing.box("Metal2", 8.0, AMP_BASE["p"][0], last + 8.65, AMP_BASE["p"][1])
    drawing.box("Metal2", AMP_PITCH + 8.0, AMP_BASE["n"][0], 2 * AMP_PITCH + 8.65, AMP_BASE["n"][1])
    for polarity in ("p", "n"):
        upper = [AMP_PITCH * index for index, side in AMP_UPPER_ROW if side == polarity]
        # coln reaches the neutralisation MIM in the gap right of centre
        right = max(max(upper) + 17.0, last + 17.0)
        drawing.box("Metal3", min(upper), AMP_COLLECTOR[polarity][0], right, AMP_COLLECTOR[polarity][1])

    # ground plane between the bases below and the collectors above
    drawing.box("Metal4", upper_first - 3.0, AMP_VSS[0], upper_last + 20.0, 8.0)
    drawing.via_array("Via3", -3.0, AMP_VSS[0], last + 20.0, AMP_VSS[1])


def draw_amp_neutralisation(drawing):
    """Cross-coupled MIMs from each collector to the other side's midpoint, over the gaps in the
    upper row either side of its two middle devices; they cancel the collector-emitter coupling
    of the upper devices' own metal."""
    for side in (1, -1):
        # p side: colp to mn, in the gap left of centre; n side: coln to mp, its mirror image
        own_bus = AMP_COLLECTOR["p" if side > 0 else "n"]
        riser = (20.3, 21.3)
        if side > 0:
            # mn's link reaches over to the gap
            drawing.box("Metal3", 20.3, AMP_MID["n"][0], AMP_PITCH + 1.0, AMP_MID["n"][1])
            link = AMP_MID["n"]
        else:
            link = AMP_MID["p"]
        amp_box(drawing, "Via2", side, riser[0] + 0.405, link[0] + 0.305, riser[0] + 0.595, link[0] + 0.495)
        amp_box(drawing, "Metal2", side, riser[0], link[0], riser[1], NEUTRAL_STACK[1])
        amp_stack(drawing, "Metal2", "Metal5", side, riser[0], NEUTRAL_STACK[0], riser[1], NEUTRAL_STACK[1])
        amp_box(drawing, "Metal5", side, riser[0], NEUTRAL_STACK[0], riser[1], NEUTRAL_MIM_Y + 0.5)
        cap_x = 19.95 if side > 0 else amp_mirror(19.95, side) - NEUTRAL_MIM
        drawing.device("cmim", {"w": "%gu" % NEUTRAL_MIM, "l": "%gu" % NEUTRAL_MIM}, cap_x, NEUTRAL_MIM_Y)
        # top plate up to its own collector bus
        amp_stack(drawing, "Metal3", "TopMetal1", side, 20.3, own_bus[0], 21.7, own_bus[1])
        amp_box(drawing, "TopMetal1", side, 20.0, NEUTRAL_MIM_Y, 21.64, own_bus[1])


def draw_amp_reference(drawing, side):
    """Mirror reference of one side: device, split base resistor, coupling MIM and vb."""
    x = amp_mirror(AMP_REF_X, side)
    drawing.device("npn13G2", AMP_REF, x, 0.0)
    drawing.via_array("Via2", x - 0.9, AMP_VSS[0], x + 0.9, AMP_VSS[1])
    for ring_x in ring_contacts(drawing, x, 0.0):
        drawing.stack("Metal1", "Metal3", ring_x - 0.25, AMP_VSS[0], ring_x + 0.25, AMP_VSS[1])

    # base resistor as two 17.5 um segments in series, joined at the bottom
    length = float(AMP_REF_RESISTOR["l"][:-1])
    origin_y = AMP_REF_RESISTOR_TOP - 0.43 - length
    for segment_x in (-10.25, -12.3):
        amp_box(drawing, "Metal1", side, segment_x + 0.02, origin_y - 0.43, segment_x + 0.48, origin_y - 0.13)
        left = min(amp_mirror(segment_x, side), amp_mirror(segment_x + 0.5, side))
        drawing.device("rppd", AMP_REF_RESISTOR, left, origin_y)
    amp_box(drawing, "Metal1", side, -12.28, origin_y - 0.43, -9.77, origin_y - 0.13)

    # rbp: base down to the inner segment, then to the coupling MIM's bottom plate
    amp_box(drawing, "Metal1", side, -10.3, AMP_REF_RESISTOR_TOP - 0.3, -9.7, -1.02)
    amp_stack(drawing, "Metal1", "Metal5", side, -10.3, -3.5, -9.7, -2.5)
    amp_box(drawing, "Metal5", side, -17.0, -3.5, -9.7, -2.5)
    amp_box(drawing, "Metal5", side, -17.0, -6.0, -16.0, -2.5)
    cap_x = -21.0 if side > 0 else amp_mirror(-21.0, side) - 4.4
    drawing.device("cmim", {"w": "4.4u", "l": "4.4u"}, cap_x, -10.4)

    # xp or xn on TopMetal1, a short landing on the MIM for the core's input wiring
    amp_box(drawing, "TopMetal1", side, -23.0, -9.2, -20.3, -7.2)

    # vb: collector round the device to the outer segment, and down to the vb bus
    amp_box(drawing, "Metal1", side, -12.3, 1.01, -10.9, 1.25)
    amp_box(drawing, "Metal1", side, -12.3, AMP_REF_RESISTOR_TOP - 0.3, -11.8, 1.9)
    amp_box(drawing, "Metal2", side, -14.0, 1.3, -11.8, 1.9)
    amp_box(drawing, "Via1", side, -12.2, 1.505, -12.01, 1.695)
    amp_box(drawing, "Metal2", side, -14.0, AMP_VB_BUS[0], -13.4, 1.9)
    amp_stack(drawing, "Metal2", "Metal3", side, -14.0, AMP_VB_BUS[0], -13.4, AMP_VB_BUS[1])


def draw_amp_bias(drawing):
    """vb decoupling, cascode base resistor and MIM, all at the left end."""
    x0 = AMP_BIAS_X

    # vb MIM top plate from the vb line, bottom plate to vss
    drawing.device("cmim", {"w": "10u", "l": "10u"}, x0 - 34.0, -4.0)
    drawing.box("Metal2", x0 - 22.4, 1.3, -14.0, 1.9)
    drawing.stack("Metal2", "TopMetal1", x0 - 22.4, 1.0, x0 - 21.0, 2.4)
    drawing.box("TopMetal1", x0 - 24.5, 0.88, x0 - 20.88, 2.52)
    drawing.stack("Metal3", "Metal5", x0 - 30.0, AMP_VSS[0], x0 - 28.6, AMP_VSS[1])

    # cascode base MIM above it, bottom plate joined to the vb MIM's
    drawing.device("cmim", {"w": "20u", "l": "20u"}, x0 - 32.0, 10.0)
    drawing.box("Metal5", x0 - 30.0, 6.0, x0 - 28.0, 10.0)
    drawing.stack("Metal1", "Metal3", x0 - 8.4, 7.5, x0 - 7.0, 8.9)
    drawing.stack("Metal3", "TopMetal1", x0 - 15.0, 7.6, x0 - 13.6, 9.0)
    drawing.box("TopMetal1", x0 - 15.12, 7.48, x0 - 13.48, 11.2)

    # xrcas between the vcas pin line and vcasi
    drawing.device("rppd", {"w": "2u", "l": "1u"}, x0 - 8.0, 5.0)
    drawing.box("Metal1", x0 - 8.0, 6.13, x0 - 6.0, 7.5)
    drawing.box("Metal1", AMP_LEFT, 4.57, x0 - 6.02, 4.87)
    drawing.box("Metal3", AMP_LEFT, AMP_VSS[0], amp_mirror(AMP_REF_X, -1) + 3.2, AMP_VSS[1])
    drawing.box("Metal3", -14.0, AMP_VB_BUS[0], amp_mirror(-14.0, -1), AMP_VB_BUS[1])


def draw_amp_output(drawing):
    """Output MIMs, the MIM across the collectors and the rppd loads."""
    for side, polarity in ((1, "p"), (-1, "n")):
        bus = AMP_COLLECTOR[polarity]
        cap_x = 0.0 if side > 0 else amp_mirror(0.0, side) - OUTPUT_MIM
        drawing.device("cmim", {"w": "%gu" % OUTPUT_MIM, "l": "%gu" % OUTPUT_MIM}, cap_x, AMP_OUTPUT_Y)

        # collector to the top plate
        amp_stack(drawing, "Metal3", "TopMetal1", side, 6.0, bus[0], 7.4, bus[1])
        amp_box(drawing, "TopMetal1", side, 5.88, bus[0], 7.52, AMP_OUTPUT_Y + 1.2)

        # bottom plate out to the edge
        amp_box(drawing, "Metal5", side, AMP_LEFT, AMP_PORT_Y[0], 0.0, AMP_PORT_Y[1])

        # load from the collector bus up to the vcc rail
        resistor_x = 20.0 if side > 0 else amp_mirror(20.0, side) - 2.0
        drawing.device("rppd", {"w": "2u", "l": "12u"}, resistor_x, 22.0)
        amp_stack(drawing, "Metal1", "Metal3", side, 20.3, bus[0], 21.7, bus[1])
        amp_box(drawing, "Metal1", side, 20.3, bus[1], 21.7, 21.87)
        amp_box(drawing, "Metal1", side, 20.3, 34.13, 21.7, AMP_VCC[1])

    # csw: colp on the top plate, coln on the bottom plate
    half = SHUNT_MIM / 2
    drawing.device("cmim", {"w": "%gu" % SHUNT_MIM, "l": "%gu" % SHUNT_MIM}, AMP_CENTRE - half, AMP_OUTPUT_Y)
    drawing.stack("Metal3", "TopMetal1", AMP_CENTRE - 0.7, AMP_COLLECTOR["p"][0],
                  AMP_CENTRE + 0.7, AMP_COLLECTOR["p"][1])
    drawing.box("TopMetal1", AMP_CENTRE - 0.82, AMP_COLLECTOR["p"][0], AMP_CENTRE + 0.82, AMP_OUTPUT_Y + 1.2)
    tie = AMP_CENTRE + half + 1.7
    drawing.stack("Metal3", "Metal5", tie, AMP_COLLECTOR["n"][0], tie + 1.4, AMP_COLLECTOR["n"][1])
    drawing.box("Metal5", tie, AMP_COLLECTOR["n"][0], tie + 1.4, AMP_OUTPUT_Y + 2.0)
    drawing.box("Metal5", AMP_CENTRE + half + 0.2, AMP_OUTPUT_Y + 1.0, tie + 1.4, AMP_OUTPUT_Y + 2.0)

    drawing.box("Metal1", AMP_LEFT, AMP_VCC[0], amp_mirror(AMP_LEFT, -1), AMP_VCC[1])


def draw_amp(layout):
    """Draw glenlo_amp as its own cell and return it."""
    cell = layout.create_cell("glenlo_amp")
    drawing = Drawing(layout, cell)
    draw_amp_pair(drawing)
    draw_amp_neutralisation(drawing)
    draw_amp_reference(drawing, +1)
    draw_amp_reference(drawing, -1)
    draw_amp_bias(drawing)
    draw_amp_output(drawing)

    right = amp_mirror(AMP_LEFT, -1)
    drawing.label("TopMetal1", "xp", -22.0, -8.2, 1.0)
    drawing.label("TopMetal1", "xn", amp_mirror(-22.0, -1), -8.2, 1.0)
    drawing.label("Metal2", "bp", 9.0, sum(AMP_BASE["p"]) / 2, 0.6)
    drawing.label("Metal2", "bn", AMP_PITCH + 9.0, sum(AMP_BASE["n"]) / 2, 0.6)
    drawing.label("Metal3", "vb", 0.0, sum(AMP_VB_BUS) / 2, 0.8)
    drawing.label("Metal1", "vcas", AMP_LEFT + 0.5, 4.72, 0.2)
    drawing.label("Metal3", "colp", 1.0, sum(AMP_COLLECTOR["p"]) / 2, 1.0)
    drawing.label("Metal3", "coln", AMP_PITCH + 1.0, sum(AMP_COLLECTOR["n"]) / 2, 1.0)
    drawing.label("Metal5", "outp", AMP_LEFT + 1.0, sum(AMP_PORT_Y) / 2, 1.6)
    drawing.label("Metal5", "outn", right - 1.0, sum(AMP_PORT_Y) / 2, 1.6)
    drawing.label("Metal1", "vcc", AMP_LEFT + 1.0, sum(AMP_VCC) / 2, 0.8)
    drawing.label("Metal3", "vss", AMP_LEFT + 1.0, 0.0, 1.0)
    return cell


def well_tap(drawing, x, y):
    """ntap1 whose Metal1 lands on a rail at y to y + 1."""
    drawing.device("ntap1", {"w": "1u", "l": "1u"}, x, y)


def draw_bias_ref(layout):
    """Draw glenlo_bias_ref as its own cell and return it."""
    cell = layout.create_cell("glenlo_bias_ref")
    drawing = Drawing(layout, cell)

    # NMOS row: cascode diode, gate-line diode, bleed mirror
    mc0 = Mos(drawing, "nmos", 3.0, 0.5, 1, -3.0, 0.0)
    mn0 = Mos(drawing, "nmos", 6.0, 1.0, 1, 0.0, 0.0)
    mn1 = Mos(drawing, "nmos", 6.0, 1.0, 1, 4.0, 0.0)

    # vss rail with substrate taps
    drawing.box("Metal1", -4.5, -1.5, 7.0, -0.5)
    for x in (-4.5, 6.0):
        drawing.device("ptap1", {"w": "1u", "l": "1u"}, x, -1.5)
    mn0.strips_to([0], -0.5)
    mn1.strips_to([0], -0.5)

    # ngate: mn0 diode, both gates and mc0's source
    mn0.gate_pad()
    mn1.gate_pad()
    ngate = (-3.1, 6.25, 5.0, 6.55)
    drawing.box("Metal1", *ngate)
    mn0.strips_to([1], 6.3)
    left, right = mc0.strip_via(0, top=6.55)
    drawing.box("Metal1", left, 6.25, right, 6.55)
    drawing.via_array("Via1", left, 6.25, right, 6.55)

    # iref: mc0 diode
    mc0.gate_pad(right=mc0.strip(1)[1])
    mc0.strips_to([1], 3.3)

    # PMOS pair in one well, sources down to the vcc rail
    mp0 = Mos(drawing, "pmosHV", 16.0, 1.0, 2, 4.0, 10.0)
    mpdt = Mos(drawing, "pmosHV", 16.0, 1.0, 2, 8.0, 10.0)
    drawing.box("NWell", 3.38, 7.6, 15.0, 18.62)
    drawing.box("Metal1", 3.5, 9.0, 13.5, 9.7)
    well_tap(drawing, 12.4, 8.9)
    mp0.strips_to([0, 2], 9.5)
    mpdt.strips_to([0, 2], 9.5)

    # pref: mp0 diode, both gates and mn1's drain
    mp0.gate_pad()
    mpdt.gate_pad(left=mp0.x + 2.0)
    mp0.strips_to([1], 18.3)
    mn1.strip_via(1, top=mp0.top - 0.1)
    mp0.strip_via(1)

    # idet up past the gates
    mpdt.strip_via(1, top=20.0)

    drawing.label("Metal1", "iref", mc0.centre(1) - 0.2, 3.4, 0.2)
    drawing.label("Metal1", "ngate", -1.0, 6.4, 0.2)
    drawing.label("Metal2", "idet", mpdt.centre(1), 19.7, 0.2)
    drawing.label("Metal1", "vcc", 4.0, 9.35, 0.5)
    drawing.label("Metal1", "vss", 0.0, -1.0, 0.5)
    return cell


# Bias DAC floorplan, in um. The NMOS row and the PMOS row face a channel of Metal3 tracks, one
# a net. NMOS terminals rise to it on Metal2 and PMOS terminals drop to it on Metal4, so the two
# rows' columns never meet.
DAC_VSS = (-2.2, -0.5)
DAC_CHANNEL_Y = 27.0
DAC_TRACK_PITCH = 1.0
DAC_TRACK_HALF = 0.25
DAC_TRACKS = ["code0", "code1", "code2", "en", "ngate", "ncas", "sumn", "s1", "s2", "s3", "s4",
              "s5", "s6", "s7", "d3", "d5", "d6", "d7a", "d7b", "sumc", "sum", "vb", "vf", "vcas",
              "gb", "pdn", "pu", "pds", "vo"]
DAC_VCC_Y = DAC_CHANNEL_Y + DAC_TRACK_PITCH * len(DAC_TRACKS) + 0.5
DAC_VCC = (DAC_VCC_Y, DAC_VCC_Y + 1.7)
DAC_PMOS_Y = DAC_VCC[1] + 0.5
DAC_GAP = 0.6
DAC_RG1_LENGTH = 12.4
DAC_ROFF_LENGTH = 12.0
DAC_QG = {"Nx": 4}

# name, PCell, w, l, ng, strip nets from the left, gate
DAC_LEGS = [
    ("xmlb", "nmos", 7.2, 1.0, 2, ["vss", "sumn", "vss"], "ngate"),
    ("xml1", "nmos", 1.98, 1.0, 1, ["vss", "s1"], "ngate"),
    ("xml2", "nmos", 2.4, 1.0, 1, ["vss", "s2"], "ngate"),
    ("xml3", "nmos", 2.92, 1.0, 1, ["vss", "s3"], "ngate"),
    ("xml4", "nmos", 3.56, 1.0, 1, ["vss", "s4"], "ngate"),
    ("xml5", "nmos", 4.36, 1.0, 1, ["vss", "s5"], "ngate"),
    ("xml6", "nmos", 5.32, 1.0, 1, ["vss", "s6"], "ngate"),
    ("xml7", "nmos", 6.46, 1.0, 2, ["vss", "s7", "vss"], "ngate"),
]
DAC_SWITCHES = [
    ("s1", "code0", "sumn"), ("s1", "code1", "sumn"), ("s1", "code2", "sumn"),
    ("s2", "code1", "sumn"), ("s2", "code2", "sumn"),
    ("s3", "code2", "sumn"), ("d3", "code1", "sumn"), ("s3", "code0", "d3"),
    ("s4", "code2", "sumn"),
    ("d5", "code2", "sumn"), ("s5", "code1", "d5"), ("s5", "code0", "d5"),
    ("d6", "code2", "sumn"), ("s6", "code1", "d6"),
    ("d7a", "code2", "sumn"), ("d7b", "code1", "d7a"), ("s7", "code0", "d7b"),
]
DAC_CASCODE = [
    ("xmcs", "nmos", 16.5, 0.5, 2, ["sumn", "sumc", "sumn"], "ncas"),
]
DAC_POWER_DOWN = [
    ("xmpd1", "nmosHV", 2.0, 0.45, 1, ["vss", "pdn"], "en"),
    ("xmi1n", "nmosHV", 4.0, 0.45, 1, ["vss", "pu"], "pdn"),
    ("xmi2n", "nmosHV", 8.0, 0.45, 2, ["vss", "pds", "vss"], "pu"),
    ("xmcb", "nmosHV", 4.0, 0.45, 1, ["vss", "vb"], "pdn"),
    ("xmen", "nmosHV", 96.0, 0.45, 4, ["sumc", "sum"] * 2 + ["sumc"], "pu"),
]
DAC_PMOS = [
    ("xmp0", 92.0, 0.5, 16, "sum", "sum"),
    ("xmpb", 356.5, 0.5, 62, "vb", "sum"),
    ("xmpv", 400.0, 0.45, 20, "vf", "pds"),
    ("xmi1p", 8.0, 0.45, 2, "pu", "pdn"),
    ("xmi2p", 16.0, 0.45, 4, "pds", "pu"),
    ("xmpo", 8.0, 0.45, 2, "vo", "pu"),
]


class DacRouter:
    """Columns from the two rows to the channel tracks; tracks are drawn last, over their columns."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.spans = {}

    def track_y(self, net):
        return DAC_CHANNEL_Y + DAC_TRACK_PITCH * DAC_TRACKS.index(net)

    def extend(self, net, x1, x2):
        low, high = self.spans.get(net, (x1, x2))
        self.spans[net] = (min(low, x1), max(high, x2))

    def rise(self, net, x1, y1, x2, y2):
        """Metal1 pad with Via1, then Metal2 up to the net's track or to the vcc rail."""
        self.drawing.stack("Metal1", "Metal2", x1, y1, x2, y2)
        if net == "vcc":
            self.drawing.box("Metal2", x1, y1, x2, DAC_VCC[1])
            self.drawing.via_array("Via1", x1, DAC_VCC[0], x2, DAC_VCC[1])
            return
        y = self.track_y(net)
        self.drawing.box("Metal2", x1, y1, x2, y + DAC_TRACK_HALF)
        self.drawing.via_array("Via2", x1, y - DAC_TRACK_HALF, x2, y + DAC_TRACK_HALF)
        self.extend(net, x1, x2)

    def drop(self, net, x1, y1, x2, y2):
        """Stack from Metal1 to Metal4 on the pad, then Metal4 down to the net's track."""
        self.drawing.stack("Metal1", "Metal4", x1, y1, x2, y2)
        y = self.track_y(net)
        self.drawing.box("Metal4", x1, y - DAC_TRACK_HALF, x2, y2)
        self.drawing.via_array("Via3", x1, y - DAC_TRACK_HALF, x2, y + DAC_TRACK_HALF)
        self.extend(net, x1, x2)

    def draw_tracks(self):
        for net, (x1, x2) in self.spans.items():
            y = self.track_y(net)
            self.drawing.box("Metal3", x1 - 0.1, y - DAC_TRACK_HALF, max(x2 + 0.1, x1 + 1.0), y + DAC_TRACK_HALF)


def dac_nmos(router, x, pcell, width, length, fingers, nets, gate):
    """One NMOS with its vss strips down to the rail and every other terminal up; returns the next x."""
    drawing = router.drawing
    mos = Mos(drawing, pcell, width, length, fingers, x, 0.0)
    for index, net in enumerate(nets):
        if net == "vss":
            mos.strips_to([index], DAC_VSS[1])
        else:
            centre = mos.centre(index)
            router.rise(net, centre - 0.145, 0.1, centre + 0.145, mos.top - 0.1)
    column = mos.strip(fingers)[1] + 0.45
    mos.gate_pad(right=column + 0.145)
    router.rise(gate, column - 0.145, mos.top + 0.2, column + 0.145, mos.top + 0.6)
    return round(column + 0.145 + DAC_GAP, 3)


def draw_dac_nmos_row(router):
    """Legs, switches, cascode and enable, then the hv power-down NMOS; returns the row's end."""
    drawing = router.drawing
    x = 0.0
    for name, pcell, width, length, fingers, nets, gate in DAC_LEGS:
        x = dac_nmos(router, x, pcell, width, length, fingers, nets, gate)
    x += 0.4
    for drain, gate, source in DAC_SWITCHES:
        x = dac_nmos(router, x, "nmos", 4.0, 0.13, 1, [source, drain], gate)
    x += 0.4
    for name, pcell, width, length, fingers, nets, gate in DAC_CASCODE:
        x = dac_nmos(router, x, pcell, width, length, fingers, nets, gate)

    # thick-oxide devices kept apart from the thin ones, under one ThickGateOx (TGO.e)
    x += 2.0
    left = x
    for name, pcell, width, length, fingers, nets, gate in DAC_POWER_DOWN:
        x = dac_nmos(router, x, pcell, width, length, fingers, nets, gate)
    drawing.box("ThickGateOx", left - 0.27, -0.52, x - DAC_GAP, 5.0)

    # xmen is 24 um tall, so its top is more than 20 um from the rail's taps (LU.b, read for
    # each part of the N+ Activ): one more tap beside it at mid-height, between the ThickGateOx
    # and xrpu's implants, on a Metal1 strip down to the rail
    tap_x, tap_y = x + 0.1, 11.5
    drawing.device("ptap1", {"w": "1u", "l": "1u"}, tap_x, tap_y)
    drawing.box("Metal1", tap_x + 0.25, DAC_VSS[1], tap_x + 0.75, tap_y + 0.5)
    return x + 2.0


def draw_dac_generator(router, x):
    """Pull-up, Vbe multiplier resistors, feed resistor and xqg; returns the right end."""
    drawing = router.drawing

    # xrpu: vcc at the top, pdn out sideways from the bottom contact
    y = 0.5
    drawing.device("rhigh", {"w": "0.5u", "l": "25u"}, x, y)
    router.rise("vcc", x + 0.105, y + 25.15, x + 0.395, y + 25.41)
    drawing.box("Metal1", x + 0.02, y - 0.41, x + 1.3, y - 0.15)
    router.rise("pdn", x + 1.0, y - 0.41, x + 1.29, y + 0.2)
    x += 2.5

    # xrg1 from vcas down to gb, xrg2 from gb down to vss
    drawing.device("rppd", {"w": "2u", "l": "%gu" % DAC_RG1_LENGTH}, x, y)
    router.rise("vcas", x + 1.4, y + DAC_RG1_LENGTH + 0.13, x + 1.69, y + DAC_RG1_LENGTH + 0.43)
    router.rise("gb", x + 0.3, y - 0.43, x + 0.59, y - 0.13)
    x += 3.0
    drawing.device("rppd", {"w": "2u", "l": "23.8u"}, x, y)
    router.rise("gb", x + 0.85, y + 23.93, x + 1.14, y + 24.23)
    drawing.box("Metal1", x + 0.7, DAC_VSS[1], x + 1.3, y - 0.13)
    x += 3.0

    # xroff from vo down to vcas
    drawing.device("rppd", {"w": "1u", "l": "%gu" % DAC_ROFF_LENGTH}, x, y)
    router.rise("vo", x + 0.66, y + DAC_ROFF_LENGTH + 0.13, x + 0.95, y + DAC_ROFF_LENGTH + 0.43)
    router.rise("vcas", x + 0.05, y - 0.43, x + 0.34, y - 0.13)
    x += 2.5

    # xrfeed from vf down to vcas, two columns a terminal for the feed current
    drawing.device("rppd", {"w": "5u", "l": "1u"}, x, y)
    for offset in (2.9, 4.1):
        router.rise("vf", x + offset, y + 1.13, x + offset + 0.29, y + 1.43)
    for offset in (0.5, 1.7):
        router.rise("vcas", x + offset, y - 0.43, x + offset + 0.29, y - 0.13)
    x += 9.0

    # xqg: collector up to vcas, base out to the right, emitter and ring to vss
    y = 4.0
    emitters = DAC_QG["Nx"]
    drawing.device("npn13G2", DAC_QG, x, y)
    for ring_x in ring_contacts(drawing, x, y, emitters):
        drawing.box("Metal1", ring_x - 0.25, DAC_VSS[1], ring_x + 0.25, y - 2.6)
    drawing.box("Metal2", x - 3.05, y - 0.2, x - 0.9, y + 0.2)
    drawing.via_array("Via1", x - 3.05, y - 0.2, x - 2.75, y + 0.2)
    drawing.box("Metal1", x - 0.4, y + 1.01, x + 0.4, y + 3.6)
    router.rise("vcas", x - 0.145, y + 3.0, x + 0.145, y + 3.6)
    base_end = x + 1.85 * (emitters - 1)
    drawing.box("Metal1", base_end + 0.9, y - 1.26, base_end + 1.9, y - 1.02)
    router.rise("gb", base_end + 1.455, y - 1.3, base_end + 1.745, y - 0.9)
    return base_end + 4.0


def draw_dac_pmos_row(router, x, right):
    """hv PMOS in one well over the vcc rail, sources down to the rail; returns the row's end."""
    drawing = router.drawing
    left = x
    for name, width, length, fingers, drain, gate in DAC_PMOS:
        mos = Mos(drawing, "pmosHV", width, length, fingers, x, DAC_PMOS_Y)
        for index in range(fingers + 1):
            if index % 2 == 0:
                mos.strips_to([index], DAC_VCC[1] - 0.1)
            else:
                centre = mos.centre(index)
                router.drop(drain, centre - 0.145, DAC_PMOS_Y + 0.1, centre + 0.145, mos.top - 0.1)
        column = mos.strip(fingers)[1] + 0.45
        mos.gate_pad(right=column + 0.145)
        router.drop(gate, column - 0.145, mos.top + 0.2, column + 0.145, mos.top + 0.9)
        x = round(column + 0.145 + 1.5, 3)

    # Taps on rails below and above the row, because xmpv is 20 um tall (LU.a). The rails are
    # joined at the left end, and the lower one runs on to the generator's pull-up.
    upper = (DAC_PMOS_Y + 21.2, DAC_PMOS_Y + 22.2)
    drawing.box("Metal1", left - 1.0, DAC_VCC[0], right, DAC_VCC[1])
    drawing.box("Metal1", left - 1.0, upper[0], x, upper[1])
    drawing.box("Metal1", left - 1.0, DAC_VCC[0], left - 0.5, upper[1])
    tap_x = left - 0.5
    while tap_x < x - 1.0:
        well_tap(drawing, tap_x, DAC_VCC[0] + 0.1)
        well_tap(drawing, tap_x, upper[0])
        tap_x += 10.0

    # one well round the row and its taps, 1 um clear of the devices for NBL.a, and one ThickGateOx
    drawing.box("NWell", left - 2.0, DAC_VCC[0] - 1.0, x + 1.0, upper[1] + 1.0)
    drawing.box("ThickGateOx", left - 0.62, DAC_PMOS_Y - 0.62, x - 1.25, DAC_PMOS_Y + 20.62)
    return x


def draw_bias_dac(layout):
    """Draw glenlo_bias_dac as its own cell and return it."""
    cell = layout.create_cell("glenlo_bias_dac")
    drawing = Drawing(layout, cell)
    router = DacRouter(drawing)

    right = draw_dac_nmos_row(router)
    right = draw_dac_generator(router, right)
    draw_dac_pmos_row(router, 2.0, right)

    # vss rail with substrate taps every 10 um
    drawing.box("Metal1", -1.0, DAC_VSS[0], right, DAC_VSS[1])
    tap_x = -0.5
    while tap_x < right - 1.0:
        drawing.device("ptap1", {"w": "1u", "l": "1u"}, tap_x, DAC_VSS[0])
        tap_x += 10.0

    router.draw_tracks()
    for net in ("code2", "code1", "code0", "en", "ngate", "ncas", "vb", "vcas"):
        x1, x2 = router.spans[net]
        drawing.label("Metal3", net, x1 + 0.2, router.track_y(net), 0.4)
    drawing.label("Metal1", "vcc", 3.0, sum(DAC_VCC) / 2, 0.8)
    drawing.label("Metal1", "vss", 0.0, sum(DAC_VSS) / 2, 0.8)
    return cell


# Core floorplan, in um. The TX amplifier sits above the x axis and the RX amplifier is its
# mirror image below, so the two face each other across the input channel. The input network
# lies in that channel and under the amplifiers' base buses, about their centre line: the LO
# comes in on the series MIMs' top plates at the centre, and each DC block and base feed of TX
# has its mirror image in RX. The bias DACs stand behind the amplifiers at the left, with the
# bias reference between the two DACs, and the detector stands at the right, turned so that its
# TX end faces the TX outputs above and its RX end the RX outputs below.
CORE_DAC_Y = 15.0            # TX DAC origin; the RX DAC is its mirror image
CORE_REF = (119.53, -9.2)    # bias reference origin, between the two DACs' vss links
CORE_AMP = (207.0, 32.0)     # TX amplifier origin; bottom edge at y = 6
CORE_DET = (461.15, 36.0)    # detector origin, turned by -90 degrees
CORE_TOP = 96.0              # coil and output pins stand at the top and bottom edges

# left channel columns, Metal2, each from the TX side across to the RX side
CORE_NGATE_X = (111.5, 112.1)
CORE_NCAS_X = (113.0, 113.6)
CORE_VB_X = (137.0, 137.6)
CORE_VCAS_X = (139.0, 139.6)
CORE_VSS_X = (141.0, 143.0)   # Metal3 spine

# input channel lines, left reference to the detector, in the gap between the TX and RX DC
# blocks so that neither path's bases lie over them
CORE_VSS_LINE = (-1.0, 1.0)      # Metal3
CORE_VCC_LINE = (-2.2, -1.3)     # Metal1
CORE_IDET_LINE = (1.3, 1.9)      # Metal2
CORE_IDET_X = (364.0, 365.0)     # Metal4 risers beside the detector
CORE_VCCB_X = (367.0, 368.0)
CORE_IDET_Y = (63.0, 64.0)       # Metal4 runs over the detector's TX end
CORE_VCCB_Y = (60.0, 61.0)

# outputs: TopMetal1 runs above the TX amplifier, the inner one (n) lower
CORE_OUTN_Y = (80.0, 82.0)
CORE_OUTP_Y = (86.0, 88.0)

# input network, in distances from the amplifiers' centre line: p to the left, n its mirror
# image to the right
INPUT_SERIES = (2.0, 16.0)       # series MIM, 14 um, centred on the axis
INPUT_BLOCK = (24.0, 44.0)       # DC blocks, 20 um, from y = 2.5 out
INPUT_BLOCK_Y = 2.5
INPUT_SHUNT = (6.0, 9.4)         # shunt rppd body, turned to lie along the axis
INPUT_FEED = (9.75, 10.25)       # base feed body, from y = 9 out
INPUT_FEED_Y = 9.0
INPUT_LANDING = (8.6, 11.6)      # on the amplifier's base bus


class CoreDrawing(Drawing):
    """Top-level wires of the core; side -1 mirrors a TX-side shape into the RX side."""

    def sbox(self, layer, side, x1, y1, x2, y2):
        self.box(layer, x1, side * y1, x2, side * y2)

    def sstack(self, bottom, top, side, x1, y1, x2, y2):
        y1, y2 = sorted((side * y1, side * y2))
        self.stack(bottom, top, x1, y1, x2, y2)

    def svia(self, via, side, x1, y1, x2, y2):
        y1, y2 = sorted((side * y1, side * y2))
        self.via_array(via, x1, y1, x2, y2)

    def slabel(self, layer, text, side, x, y, size=1.0):
        self.label(layer, text, x, side * y, size)


def det_at(x, y):
    """A detector point in core coordinates (the cell turned by -90 degrees)."""
    return CORE_DET[0] + y, CORE_DET[1] - x


def det_box(drawing, layer, x1, y1, x2, y2):
    """A box given in the detector's own coordinates, drawn on the core."""
    ax, ay = det_at(x1, y1)
    bx, by = det_at(x2, y2)
    drawing.box(layer, ax, ay, bx, by)


def core_dac_side(drawing, side):
    """One DAC's tracks out to the left channel, to the amplifier and to the code pins."""
    y0 = CORE_DAC_Y
    name = "tx" if side > 0 else "rx"

    def track(net):
        centre = y0 + DAC_CHANNEL_Y + DAC_TRACK_PITCH * DAC_TRACKS.index(net)
        return centre - DAC_TRACK_HALF, centre + DAC_TRACK_HALF

    # code and enable tracks out to the left edge, each to where its own track starts
    for net, pin, start in (("code0", "code_%s0", 27.0), ("code1", "code_%s1", 29.0),
                            ("code2", "code_%s2", 31.0), ("en", "en_%s", 67.0)):
        low, high = track(net)
        drawing.sbox("Metal3", side, -1.0, low, start, high)
        drawing.slabel("Metal3", pin % name, side, -0.6, (low + high) / 2, 0.4)

    # ngate and ncas out to the right, then down the left channel to the bias reference
    for net, column in (("ngate", CORE_NGATE_X), ("ncas", CORE_NCAS_X)):
        low, high = track(net)
        drawing.sbox("Metal3", side, 24.0 if net == "ngate" else 61.0, low, column[1], high)
        drawing.svia("Via2", side, column[0], low, column[1], high)
        drawing.sbox("Metal2", side, column[0], 0.0, column[1], high)

    # vb: track out to its column, down to the input channel, across to the amplifier's vb bus
    low, high = track("vb")
    drawing.sbox("Metal3", side, 72.0, low, CORE_VB_X[1], high)
    drawing.svia("Via2", side, CORE_VB_X[0], low, CORE_VB_X[1], high)
    bus_low, bus_high = CORE_AMP[1] + AMP_VB_BUS[0], CORE_AMP[1] + AMP_VB_BUS[1]
    drawing.sbox("Metal2", side, CORE_VB_X[0], bus_low, CORE_VB_X[1], high)
    left_edge = CORE_AMP[0] + AMP_LEFT
    drawing.sbox("Metal2", side, CORE_VB_X[0], bus_low, left_edge + 1.0, bus_high)
    drawing.sstack("Metal2", "Metal3", side, left_edge - 1.0, bus_low, left_edge + 1.0, bus_high)
    drawing.sbox("Metal3", side, left_edge - 1.0, bus_low, CORE_AMP[0] - 13.5, bus_high)

    # vcas: track out to its column, down to the amplifier's vcas line on Metal1
    low, high = track("vcas")
    drawing.sbox("Metal3", side, 100.0, low, CORE_VCAS_X[1], high)
    drawing.svia("Via2", side, CORE_VCAS_X[0], low, CORE_VCAS_X[1], high)
    vcas_y = CORE_AMP[1] + 4.72
    drawing.sbox("Metal2", side, CORE_VCAS_X[0], vcas_y - 0.3, CORE_VCAS_X[1], high)
    drawing.sstack("Metal1", "Metal2", side, CORE_VCAS_X[0], vcas_y - 0.3, CORE_VCAS_X[1], vcas_y + 0.3)
    drawing.sbox("Metal1", side, CORE_VCAS_X[0], vcas_y - 0.15, left_edge + 0.5, vcas_y + 0.15)

    # vcc: the DAC's lower rail across to the amplifier's rail
    rail_low, rail_high = y0 + DAC_VCC[0], y0 + DAC_VCC[1]
    amp_vcc_low, amp_vcc_high = CORE_AMP[1] + AMP_VCC[0], CORE_AMP[1] + AMP_VCC[1]
    drawing.sbox("Metal1", side, 110.0, rail_low, left_edge + 1.0, rail_high)
    drawing.sbox("Metal1", side, left_edge - 1.0, rail_low, left_edge + 1.0, amp_vcc_high)
    drawing.slabel("Metal1", "vcc_%s" % name, side, 125.0, (rail_low + rail_high) / 2, 0.8)

    # vss: the DAC's rail and the amplifier's vss bus to the spine
    vss_low, vss_high = y0 + DAC_VSS[0], y0 + DAC_VSS[1]
    drawing.sbox("Metal1", side, 110.0, vss_low, CORE_VSS_X[1], vss_high)
    drawing.sstack("Metal1", "Metal3", side, CORE_VSS_X[0], vss_low, CORE_VSS_X[1], vss_high)
    amp_vss_low, amp_vss_high = CORE_AMP[1] + AMP_VSS[0], CORE_AMP[1] + AMP_VSS[1]
    drawing.sbox("Metal3", side, CORE_VSS_X[0], amp_vss_low, left_edge + 1.0, amp_vss_high)


def core_amp_side(drawing, side):
    """One amplifier's coil pins and output runs to the detector."""
    name = "tx" if side > 0 else "rx"
    ax = CORE_AMP[0]

    # coil pins: TopMetal1 is taken by the outputs, so the collectors rise on Metal5
    for net, bus, x in (("colp", AMP_COLLECTOR["p"], 29.0), ("coln", AMP_COLLECTOR["n"], 60.65)):
        bus_low, bus_high = CORE_AMP[1] + bus[0], CORE_AMP[1] + bus[1]
        drawing.sstack("Metal3", "Metal5", side, ax + x, bus_low, ax + x + 2.0, bus_high)
        drawing.sbox("Metal5", side, ax + x, bus_low, ax + x + 2.0, CORE_TOP)
        drawing.slabel("Metal5", "%s_%s" % (name, net), side, ax + x + 1.0, CORE_TOP - 1.0, 1.6)

    # outputs: Metal5 up from each output MIM's bottom plate to the pin at the edge, TopMetal1
    # across to the detector's feeds; the inner run (n) lies lower, so the two never cross
    plate_top = CORE_AMP[1] + AMP_OUTPUT_Y + 14.0
    feeds = {"p": det_at(0.0, 1.6)[0], "n": det_at(0.0, -8.6)[0]}
    runs = {"p": CORE_OUTP_Y, "n": CORE_OUTN_Y}
    for polarity, x in (("p", 7.0), ("n", amp_mirror(7.0, -1) - 2.0)):
        low, high = runs[polarity]
        drawing.sbox("Metal5", side, ax + x, plate_top, ax + x + 2.0, CORE_TOP)
        drawing.sstack("Metal5", "TopMetal1", side, ax + x, low, ax + x + 2.0, high)
        feed = feeds[polarity]
        drawing.sbox("TopMetal1", side, ax + x, low, feed + 1.0, high)
        drawing.sbox("TopMetal1", side, feed - 1.0, CORE_DET[1] + 14.2, feed + 1.0, high)
        drawing.slabel("Metal5", "%s_out%s" % (name, polarity), side, ax + x + 1.0, CORE_TOP - 1.0, 1.6)


def core_input_network(drawing):
    """Series MIMs and shunt rppd on the axis, DC blocks and base feeds of TX and their mirror
    images in RX. A DC block's top plate is xp or xn and its bottom plate the base."""
    centre = CORE_AMP[0] + AMP_CENTRE
    reference = AMP_CENTRE + 20.3      # where the amplifier's own xp wire ends, at its reference MIM
    series = {"w": "14u", "l": "14u"}
    block = {"w": "20u", "l": "20u"}
    shunt = {"w": "2.2u", "l": "3.4u"}
    feed = {"w": "0.5u", "l": "1.5u"}

    for polarity, sign in (("p", -1), ("n", 1)):
        def span(near, far):
            return sorted((centre + sign * near, centre + sign * far))

        # series MIM: lo_inp or lo_inn on the top plate, xp or xn on the bottom plate, which
        # rises to TopMetal1 beside the MIM
        drawing.device("cmim", series, span(*INPUT_SERIES)[0], -7.0)
        drawing.label("TopMetal1", "lo_in" + polarity, centre + sign * sum(INPUT_SERIES) / 2, 0.0, 1.64)
        left, right = span(16.0, 22.0)
        drawing.box("Metal5", left, -1.0, right, 1.0)
        left, right = span(19.0, 22.0)
        drawing.stack("Metal5", "TopMetal1", left, -1.0, right, 1.0)

        # the TX and RX DC blocks' top plates joined across the axis, with the coil's pin
        left, right = span(19.0, 27.0)
        drawing.box("TopMetal1", left, -3.05, right, 3.05)
        drawing.label("TopMetal1", "x" + polarity, centre + sign * 23.0, 0.0, 1.64)

        # shunt rppd under the series MIM: one end up to its bottom plate, the other onto the
        # vss line
        drawing.device("rppd", shunt, span(*INPUT_SHUNT)[1], -1.0, rotation=90)
        left, right = span(5.57, 5.87)
        drawing.box("Metal1", left, 0.9, right, 3.2)
        left, right = span(5.3, 6.1)
        drawing.stack("Metal1", "Metal5", left, 2.2, right, 3.2)
        left, right = span(9.5, 10.0)
        drawing.stack("Metal1", "Metal3", left, -0.8, right, 0.8)

        for side in (1, -1):
            bus = AMP_BASE[polarity]
            bus_low, bus_high = CORE_AMP[1] + bus[0], CORE_AMP[1] + bus[1]

            # DC block, its bottom plate up to the base bus on Metal5
            drawing.device("cmim", block, span(*INPUT_BLOCK)[0], side * INPUT_BLOCK_Y, mirror=side < 0)
            left, right = span(23.6, 26.0)
            drawing.sbox("Metal5", side, left, 22.0, right, bus_high)
            left, right = span(INPUT_LANDING[0], 26.0)
            drawing.sbox("Metal5", side, left, bus_high - 2.0, right, bus_high)
            left, right = span(*INPUT_LANDING)
            drawing.sstack("Metal1", "Metal5", side, left, bus_low, right, bus_high)

            # top plate out to the amplifier's own xp or xn wire at its reference MIM, 0.6 um
            # clear of the DC block (MIM.e)
            wire_low, wire_high = CORE_AMP[1] - 8.9, CORE_AMP[1] - 7.2
            left, right = span(41.45, 43.45)
            drawing.sbox("TopMetal1", side, left, 20.0, right, wire_high)
            left, right = span(41.45, reference + 0.4)
            drawing.sbox("TopMetal1", side, left, wire_low, right, wire_high)

            # base feed: vb end onto the amplifier's vb bus, base end up to the landing
            drawing.device("rppd", feed, span(*INPUT_FEED)[0], side * INPUT_FEED_Y, mirror=side < 0)
            vb_low, vb_high = CORE_AMP[1] + AMP_VB_BUS[0], CORE_AMP[1] + AMP_VB_BUS[1]
            left, right = span(INPUT_FEED[0] + 0.02, INPUT_FEED[1] - 0.02)
            drawing.sbox("Metal1", side, left, vb_low, right, INPUT_FEED_Y - 0.13)
            drawing.sbox("Metal1", side, left, INPUT_FEED_Y + 1.63, right, bus_high)
            left, right = span(INPUT_FEED[0] - 0.05, INPUT_FEED[1] + 0.05)
            drawing.sstack("Metal1", "Metal3", side, left, vb_low, right, vb_high)


def core_joins(drawing):
    """The bias reference's hook-ups and the input channel's lines."""
    # bias reference: ngate and iref (ncas) across to their columns on Metal1
    rx, ry = CORE_REF
    ngate_y = ry + 6.4
    drawing.stack("Metal1", "Metal2", CORE_NGATE_X[0], ngate_y - 0.3, CORE_NGATE_X[1], ngate_y + 0.3)
    drawing.box("Metal1", CORE_NGATE_X[0], ngate_y - 0.15, rx - 2.9, ngate_y + 0.15)
    iref_y = ry + 3.4
    drawing.stack("Metal1", "Metal2", CORE_NCAS_X[0], iref_y - 0.3, CORE_NCAS_X[1], iref_y + 0.3)
    drawing.box("Metal1", CORE_NCAS_X[0], iref_y - 0.15, rx - 2.3, iref_y + 0.15)
    drawing.label("Metal1", "iref", CORE_NCAS_X[1] + 1.0, iref_y, 0.3)

    # the reference's vss rail to the spine, and the spine along the input channel
    drawing.box("Metal1", rx + 6.0, ry - 1.5, CORE_VSS_X[1], ry - 0.5)
    drawing.stack("Metal1", "Metal3", CORE_VSS_X[0], ry - 1.5, CORE_VSS_X[1], ry - 0.5)
    spine_top = CORE_AMP[1] + AMP_VSS[1]
    drawing.box("Metal3", CORE_VSS_X[0], -spine_top, CORE_VSS_X[1], spine_top)
    drawing.label("Metal3", "vss", sum(CORE_VSS_X) / 2, 20.0, 1.0)

    # vcc_bias: the reference's rail, down to the input channel and along it
    vcc_low, vcc_high = ry + 9.0, ry + 9.7
    drawing.box("Metal1", rx + 13.0, vcc_low, 135.5, vcc_high)
    drawing.box("Metal1", 134.5, vcc_high, 135.5, CORE_VCC_LINE[0])
    drawing.box("Metal1", 134.5, CORE_VCC_LINE[0], CORE_VCCB_X[1], CORE_VCC_LINE[1])
    drawing.label("Metal1", "vcc_bias", 150.0, sum(CORE_VCC_LINE) / 2, 0.6)

    # idet: the reference's column along the input channel
    idet_x = rx + 9.53
    drawing.box("Metal2", idet_x - 0.145, CORE_IDET_LINE[0], CORE_IDET_X[1], CORE_IDET_LINE[1])

    # vss along the input channel to the detector's vss rail
    rail = det_at(0.0, BOTTOM_VSS[0])[0]
    drawing.box("Metal3", CORE_VSS_X[0], CORE_VSS_LINE[0], rail + 1.0, CORE_VSS_LINE[1])
    drawing.stack("Metal1", "Metal3", rail, CORE_VSS_LINE[0], rail + 1.0, CORE_VSS_LINE[1])


def core_detector(drawing):
    """The detector's TX-end pins: vcc, ibias, det and ref brought out past the coupling MIMs."""
    edge = -21.0
    det_box(drawing, "Metal1", edge, VCC_BUS[0], -3.0, VCC_BUS[1])
    det_box(drawing, "Metal1", edge, IBIAS_BUS[0], 25.5, IBIAS_BUS[1])
    det_box(drawing, "Metal3", edge - 10.0, DET_BUS[0], -0.5, DET_BUS[1])
    det_box(drawing, "Metal3", edge - 10.0, REF_BUS[0], 15.5, REF_BUS[1])
    top = CORE_DET[1] - edge
    drawing.label("Metal3", "det", det_at(0, sum(DET_BUS) / 2)[0], top + 9.5, 0.6)
    drawing.label("Metal3", "ref", det_at(0, sum(REF_BUS) / 2)[0], top + 9.5, 0.6)

    # vcc_bias and idet rise beside the detector on Metal4 and run over its TX end
    for x, line, bottom, run, bus in ((CORE_VCCB_X, CORE_VCC_LINE, "Metal1", CORE_VCCB_Y, VCC_BUS),
                                      (CORE_IDET_X, CORE_IDET_LINE, "Metal2", CORE_IDET_Y, IBIAS_BUS)):
        drawing.stack(bottom, "Metal4", x[0], line[0], x[1], line[1])
        drawing.box("Metal4", x[0], line[0], x[1], run[1])
        landing = det_at(0, bus[0])[0], det_at(0, bus[1])[0]
        drawing.box("Metal4", x[0], run[0], landing[1], run[1])
        drawing.stack("Metal1", "Metal4", landing[0], top - 1.5, landing[1], top)
        drawing.box("Metal4", landing[0], top - 1.5, landing[1], run[1])

    drawing.label("Metal2", "vlevel", det_at(0, -89.0)[0] + 0.5, det_at(30.0, 0)[1], 0.5)


def draw_core(layout):
    """Draw glenlo_core: the input network, both amplifiers, their DACs, the bias reference and
    the detector."""
    Drawing.labels = False
    amp = draw_amp(layout)
    dac = draw_bias_dac(layout)
    ref = draw_bias_ref(layout)
    det = draw_detector(layout)
    Drawing.labels = True

    cell = layout.create_cell("glenlo_core")
    drawing = CoreDrawing(layout, cell)
    drawing.place(amp, CORE_AMP[0], CORE_AMP[1])
    drawing.place(amp, CORE_AMP[0], -CORE_AMP[1], mirror=True)
    drawing.place(dac, 0.0, CORE_DAC_Y)
    drawing.place(dac, 0.0, -CORE_DAC_Y, mirror=True)
    drawing.place(ref, CORE_REF[0], CORE_REF[1])
    drawing.place(det, CORE_DET[0], CORE_DET[1], rotation=270)

    for side in (1, -1):
        core_dac_side(drawing, side)
        core_amp_side(drawing, side)
    core_input_network(drawing)
    core_joins(drawing)
    core_detector(drawing)
    return cell


def new_layout():
    load_kit()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def write_gds(layout, cell, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.select_all_cells()
    options.format = "GDS2"
    # only the cell and what it places, with the PCells frozen
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(path, options)


def write_png(gds_path, png_path, width=560):
    try:
        from pya import LayoutView
    except ImportError:
        from klayout.lay import LayoutView
    view = LayoutView()
    view.set_config("text-visible", "false")
    view.load_layout(gds_path, True)
    view.load_layer_props(os.path.join(KIT_KLAYOUT, "tech/sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png_path, width, height, 0, 0, 0, box, True)


CELLS = [
    ("glenlo_detector", draw_detector, "doc/layout_detector.png"),
    ("glenlo_amp", draw_amp, "doc/layout_amp.png"),
    ("glenlo_bias_ref", draw_bias_ref, "doc/layout_bias_ref.png"),
    ("glenlo_bias_dac", draw_bias_dac, "doc/layout_bias_dac.png"),
    ("glenlo_core", draw_core, "doc/layout_core.png"),
]


def main():
    chosen = [argument for argument in sys.argv[1:] if not argument.startswith("--")]
    for name, draw, picture in CELLS:
        if chosen and name not in chosen:
            continue
        # each cell in a layout of its own, because the core draws the others again unlabelled
        layout = new_layout()
        cell = draw(layout)
        gds_path = os.path.join(ROOT, "build/layout/%s.gds" % name)
        write_gds(layout, cell, gds_path)
        print("%s: %.2f um x %.2f um" % (name, cell.dbbox().width(), cell.dbbox().height()))
        if "--png" in sys.argv[1:]:
            write_png(gds_path, os.path.join(ROOT, picture), 900 if name == "glenlo_core" else 560)


if __name__ == "__main__":
    main()
