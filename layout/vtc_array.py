"""Draws the matched core of one phase (netlists/vtc_array.spice) from the kit's PCells.

Usage: python3 layout/vtc_array.py NETLIST GDS
"""

import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "tv2": (133, 0), "tm2": (134, 0), "mim": (36, 0), "nwell": (31, 0),
}
PINS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2), "tm1": (126, 2)}

# pitches and clearances, um
SLOT_GAP = 1.92
ROW_PITCH = 10.5
# the grid still fits within the transistor rows at this column pitch
COLUMN_PITCH = 16
# node tracks beside the plates, clear of every unit
TRACK_OFFSET = 5
BAR_PITCH = 7.4
SOURCE_Y = 2.0
# threshold inverters: the column of each inverter's pmos and nmos and that of its idle pull-down,
# out from the node's Metal3 on the side away from its degeneration line (0.7 um between the nmos
# and the idle device), and the pitch from the pmos row up to the nmos row
DETECTOR_OFFSET = 2.2
IDLE_OFFSET = 3.965
DETECTOR_ROW_PITCH = 4.0
# vdd taps of the n-well strip, on the vdd bus
WELL_TAPS = [-12.0, 0.0, 12.0]

# slot of each node's cascode, source and resistor, and of its dump cascode
NODES = {"1p": (1, 2), "2p": (3, 4), "2n": (7, 6), "1n": (9, 8)}
CASCODE_DUMMIES = [0, 5, 10]
SOURCE_DUMMIES = [0, 2, 4, 5, 6, 8, 10]

# inner 4 x 4 of the 6 x 6 capacitor grid, columns left to right, rows bottom to top;
# every node's units and the four lift units share the centre.
# Each column pairs two nodes of one polarity, so the p and n units of a channel never touch.
# A coupling between them stretches the channel's time difference, and channel 2's more,
# because its nodes start at channel 1's two crossings.
COLUMNS = [["1p", "1p", "2p", "2p"], ["2n", "2n", "1n", "1n"],
           ["1n", "1n", "2n", "2n"], ["2p", "2p", "1p", "1p"]]
LIFTS = {(1, 0), (1, 3), (2, 1), (2, 2)}
BARS = ["1p", "1n", "2p", "2n"]

# left and right track of each column; the couplings across a column and across its two
# borders then load the two channels' nodes alike
TRACKS = [["1p", "2p"], ["1n", "2n"], ["1n", "2n"], ["1p", "2p"]]


DEVICES = ("xsource_1p", "xcascode_1p", "xdump_1p", "xsample_1pa", "xdeg_1p", "xdet_p_1p", "xdet_n_1p", "xidle_1p")


def device_sizes(netlist):
    """Sizes of the real devices as the schematic gives them."""
    sizes = {}
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in DEVICES:
            sizes[fields[0]] = dict(field.split("=") for field in fields if "=" in field)
    if len(sizes) != len(DEVICES):
        raise SystemExit(f"{netlist}: missing devices, found {sorted(sizes)}")
    return sizes


def mos(drawing, size, kind="nmos"):
    return drawing.pcell(kind, w=size["w"], l=size["l"], ng=size.get("ng", "1"))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("vtc_array")
        self.cells = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(LAYERS[name])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, name, x, y, half):
        self.box(name, x - half, y - half, x + half, y + half)

    def label(self, name, text, x1, y1, x2, y2):
        self.top.shapes(self.layer(PINS[name])).insert(db.DBox(x1, y1, x2, y2))
        self.top.shapes(self.layer(PINS[name])).insert(db.DText(text, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def shapes_of(self, cell, name):
        found = []
        iterator = cell.begin_shapes_rec(self.layer(LAYERS[name]))
        while not iterator.at_end():
            found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
            iterator.next()
        return found

    def via(self, x, y, lower, upper):
        """Stack of vias from metal level lower to upper (1 to 5 are Metal1 to Metal5, 6 is TopMetal1)."""
        for level in range(lower, upper):
            if level < 5:
                self.square(f"m{level}", x, y, 0.2)
                self.square(f"m{level + 1}", x, y, 0.2)
                self.square(f"v{level}", x, y, 0.095)
            else:
                self.square("m5", x, y, 0.4)
                self.square("tv1", x, y, 0.21)
                self.box("tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def draw_mos(drawing, cell, x_center, y, dummy, bars=True):
    """One transistor with its gate strap, drain bar (top) and source bar (bottom); with bars
    False, as for a single finger, the caller wires its strips.
    Returns the x of its source and drain strips and the y of its gate strap."""
    x0, active, fingers = centred(drawing, cell, x_center)
    strips = sorted(set(round(box.center().x, 3) for box in drawing.shapes_of(cell, "m1")))
    drawing.place(cell, x0, y)
    strips = [x0 + x for x in strips]
    poly_bottom = y + min(box.bottom for box in fingers)
    left, right = x0 + fingers[0].left - 0.12, x0 + fingers[-1].right + 0.12

    # gate strap
    drawing.box("poly", left, poly_bottom - 0.54, right, poly_bottom)
    for finger in fingers:
        drawing.square("cont", x0 + finger.center().x, poly_bottom - 0.35, 0.08)
    gate_y = poly_bottom - 0.35
    drawing.box("m1", left, gate_y - 0.13, right, gate_y + 0.13)

    if dummy:
        drawing.box("m1", x0 + active.left, gate_y - 0.13, x0 + active.right, y + active.top)
        return strips, gate_y
    if not bars:
        return strips, gate_y

    # source and drain bars
    for index, x in enumerate(strips):
        bar_y = y + 0.5 if index % 2 == 0 else y + active.top - 0.5
        drawing.square("m1", x, bar_y, 0.145)
        drawing.square("v1", x, bar_y, 0.095)
    drawing.box("m2", strips[0] - 0.145, y + 0.35, strips[-1] + 0.145, y + 0.65)
    drawing.box("m2", strips[1] - 0.145, y + active.top - 0.65, strips[-2] + 0.145, y + active.top - 0.35)
    return strips, gate_y


def vertical(drawing, layer, x, y1, y2, half=0.15):
    drawing.box(layer, x - half, y1, x + half, y2)


def finger_width(size):
    return f"{float(size['w'].rstrip('u')) / int(size['ng']):g}u"


def outer_fingers(drawing, cell, x_center):
    """x of the outer two gate fingers of cell when centred on x_center."""
    x0, _, fingers = centred(drawing, cell, x_center)
    return [x0 + fingers[0].center().x, x0 + fingers[-1].center().x]


def centred(drawing, cell, x_center):
    """Offset that centres cell's active area on x_center, its active box and its gate fingers
    from left to right."""
    active = active_box(drawing, cell)
    fingers = sorted(drawing.shapes_of(cell, "poly"), key=lambda box: box.left)
    return x_center - active.center().x, active, fingers


def active_box(drawing, cell):
    return max(drawing.shapes_of(cell, "activ"), key=lambda box: box.area())


def draw_detector(drawing, cells, node, node_x, side, rows):
    """Threshold inverter of one node and its idle pull-down, out from the node's Metal3 line on
    the side away from its degeneration line, so that the n half mirrors the p half.
    The pmos sits in the n-well strip with its sources on the boost bus, the nmos and the idle
    device above it with their sources on the substrate strip. Returns the place of the idle
    device's gate strap."""
    pmos, nmos, idle = cells
    out = -side
    column = node_x + out * DETECTOR_OFFSET
    idle_x = node_x + out * IDLE_OFFSET
    pmos_y, nmos_y, boost_y, tie_y = rows["pmos"], rows["nmos"], rows["boost"], rows["tie"]

    # gates on the held node's Metal3
    pmos_strips, pmos_gate = draw_mos(drawing, pmos, column, pmos_y, dummy=False)
    nmos_strips, nmos_gate = draw_mos(drawing, nmos, column, nmos_y, dummy=False)
    for gate_y in (pmos_gate, nmos_gate):
        drawing.box("m1", node_x, gate_y - 0.13, column, gate_y + 0.13)
        drawing.via(node_x, gate_y, 1, 3)

    # pmos sources up to the boost bus
    for x in pmos_strips[::2]:
        drawing.via(x, boost_y, 2, 4)

    # nmos sources up to the substrate strip
    top = nmos_y + active_box(drawing, nmos).top
    for x in nmos_strips[::2]:
        drawing.box("m1", x - 0.08, top - 0.2, x + 0.08, tie_y + 0.5)

    # idle pull-down: its inner strip on the output, its outer strip on the substrate strip
    idle_strips, idle_gate = draw_mos(drawing, idle, idle_x, nmos_y, dummy=False, bars=False)
    idle_top = nmos_y + active_box(drawing, idle).top
    drain_x, source_x = sorted(idle_strips, key=lambda x: abs(x - node_x))
    hit_y = top - 0.5
    drawing.box("m1", source_x - 0.08, idle_top - 0.2, source_x + 0.08, tie_y + 0.5)
    drawing.box("m1", drain_x - 0.08, idle_top - 0.2, drain_x + 0.08, hit_y + 0.145)
    drawing.square("v1", drain_x, hit_y, 0.095)
    drawing.square("m1", drain_x, hit_y, 0.145)
    drawing.box("m2", column, hit_y - 0.15, drain_x + out * 0.145, hit_y + 0.15)
    drawing.via(idle_x, idle_gate, 1, 4)

    # output: pmos drains to nmos drain on Metal3, labelled
    pmos_drain_y = pmos_y + active_box(drawing, pmos).top - 0.5
    drawing.via(column, pmos_drain_y, 2, 3)
    drawing.via(column, hit_y, 2, 3)
    vertical(drawing, "m3", column, pmos_drain_y, hit_y)
    label_y = (pmos_drain_y + hit_y) / 2
    drawing.label("m3", f"hit_{node}", column - 0.15, label_y - 0.5, column + 0.15, label_y + 0.5)
    return idle_x, idle_gate


def main(netlist, gds):
    sizes = device_sizes(netlist)
    drawing = Drawing()
    source = drawing.pcell("nmos", w=sizes["xsource_1p"]["w"], l=sizes["xsource_1p"]["l"], ng=sizes["xsource_1p"]["ng"])
    cascode = drawing.pcell("nmos", w=sizes["xcascode_1p"]["w"], l=sizes["xcascode_1p"]["l"], ng=sizes["xcascode_1p"]["ng"])
    dump = drawing.pcell("nmos", w=sizes["xdump_1p"]["w"], l=sizes["xdump_1p"]["l"], ng=sizes["xdump_1p"]["ng"])
    source_finger = drawing.pcell("nmos", w=finger_width(sizes["xsource_1p"]), l=sizes["xsource_1p"]["l"], ng="1")
    cascode_finger = drawing.pcell("nmos", w=finger_width(sizes["xcascode_1p"]), l=sizes["xcascode_1p"]["l"], ng="1")
    detector_cells = (mos(drawing, sizes["xdet_p_1p"], "pmos"), mos(drawing, sizes["xdet_n_1p"]), mos(drawing, sizes["xidle_1p"]))
    cap = drawing.pcell("cmim", w=sizes["xsample_1pa"]["w"], l=sizes["xsample_1pa"]["l"])
    resistor = drawing.pcell("rsil", w=sizes["xdeg_1p"]["w"], l=sizes["xdeg_1p"]["l"])
    resistor_length = float(sizes["xdeg_1p"]["l"].rstrip("u"))
    resistor_width = float(sizes["xdeg_1p"]["w"].rstrip("u"))
    source_box, cascode_box = active_box(drawing, source), active_box(drawing, cascode)
    source_height, cascode_height = source_box.height(), cascode_box.height()
    slot_pitch = max(source_box.width(), cascode_box.width()) + SLOT_GAP

    def slot_x(index):
        return slot_pitch * (index - 5)

    edge = slot_x(10) + slot_pitch / 2

    # rows from the bottom: sources, substrate tie, cascodes, vdd over the n-well tie, detector
    # pmos, detector nmos, substrate tie, node bars, capacitors over the resistors
    source_y = SOURCE_Y
    tap_y = source_y + source_height + 1.5
    cascode_y = tap_y + 4.5
    vdd_y = cascode_y + cascode_height + 2
    pmos_y = vdd_y + 2.2
    nmos_y = pmos_y + DETECTOR_ROW_PITCH
    tie_y = nmos_y + active_box(drawing, detector_cells[1]).height() + 0.9
    bar_base = tie_y + 2
    array_y = bar_base + len(BARS) * BAR_PITCH - 1.6
    rows = {"pmos": pmos_y, "nmos": nmos_y, "boost": pmos_y + 0.5, "tie": tie_y}

    # substrate tie between the transistor rows
    tap = drawing.pcell("ptap1", w=f"{2 * edge:.2f}u", l="1u")
    drawing.place(tap, -edge, tap_y)

    # resistors under the capacitors, top ends on the vss bar, dummies strapped end to end
    resistor_y = array_y + 1
    resistor_bottom, resistor_top = resistor_y - 0.2, resistor_y + resistor_length + 0.2
    for slot in range(11):
        drawing.place(resistor, slot_x(slot) - resistor_width / 2, resistor_y)
        if slot in SOURCE_DUMMIES:
            x = slot_x(slot)
            drawing.box("m1", x, resistor_bottom - 0.13, x + 1, resistor_bottom + 0.13)
            drawing.box("m1", x + 0.7, resistor_bottom - 0.13, x + 1, resistor_top)
    drawing.box("m1", -edge + 2, resistor_top - 0.13, edge - 2, resistor_top + 0.4)
    drawing.label("m1", "vss", -1, resistor_top - 0.13, 1, resistor_top + 0.4)

    # every resistor's vss end straight up to the capacitors' vss sheet, because a shared Metal1
    # return would lift the inner sources' degeneration by about a millivolt against the outer ones
    for slot in range(11):
        drawing.via(slot_x(slot), resistor_top + 0.1, 1, 5)

    # dummies, every terminal on the substrate tie
    # only the two outer fingers of a dummy slot are drawn, where a full dummy's outer fingers
    # would stand, so every real device keeps its neighbours and the run simulates fewer devices
    for slot in SOURCE_DUMMIES:
        for x in outer_fingers(drawing, source, slot_x(slot)):
            draw_mos(drawing, source_finger, x, source_y, dummy=True)
            drawing.box("m1", x - 0.48, source_y + source_height - 1, x + 0.48, tap_y + 0.5)
    for slot in CASCODE_DUMMIES:
        for x in outer_fingers(drawing, cascode, slot_x(slot)):
            draw_mos(drawing, cascode_finger, x, cascode_y, dummy=True)
            drawing.box("m1", x - 0.48, tap_y + 0.5, x + 0.48, cascode_y + 1)

    # the four converters; the n half mirrors the p half about x = 0
    for node, (slot, dump_slot) in NODES.items():
        side = 1 if node.endswith("p") else -1
        x = slot_x(slot)
        dump_x = slot_x(dump_slot)
        _, source_gate = draw_mos(drawing, source, x, source_y, dummy=False)
        cascode_strips, cascode_gate = draw_mos(drawing, cascode, x, cascode_y, dummy=False)
        dump_strips, dump_gate = draw_mos(drawing, dump, dump_x, cascode_y, dummy=False)

        # mid: both cascode sources to the source's drain
        drawing.box("m2", min(cascode_strips[0], dump_strips[0]) - 0.145, cascode_y + 0.35,
                    max(cascode_strips[-1], dump_strips[-1]) + 0.145, cascode_y + 0.65)
        drawing.via(x + 0.5 * side, cascode_y + 0.5, 2, 3)
        drawing.via(x + 0.5 * side, source_y + source_height - 0.5, 2, 3)
        vertical(drawing, "m3", x + 0.5 * side, source_y + source_height - 0.5, cascode_y + 0.5)

        # degeneration: source bar up to the resistor's bottom end
        deg_x = x + 1.5 * side
        drawing.via(deg_x, source_y + 0.5, 2, 3)
        vertical(drawing, "m3", deg_x, source_y + 0.5, resistor_bottom)
        drawing.via(deg_x, resistor_bottom, 2, 3)
        drawing.box("m2", x - 0.15 * side, resistor_bottom - 0.15, deg_x, resistor_bottom + 0.15)
        drawing.square("v1", x, resistor_bottom, 0.095)

        # gates down to the bottom edge
        for name, gate_x, gate_y in ((f"gate_{node}", x + 1.5 * side, source_gate),
                                     (f"en_{node}", x - 1.5 * side, cascode_gate),
                                     (f"dump_{node}", dump_x, dump_gate)):
            drawing.via(gate_x, gate_y, 1, 3)
            vertical(drawing, "m3", gate_x, 0, gate_y)
            drawing.label("m3", name, gate_x - 0.15, 0, gate_x + 0.15, 1)

        # dump drain to the vdd bus
        drawing.via(dump_x, cascode_y + cascode_height - 0.5, 2, 3)
        vertical(drawing, "m3", dump_x, cascode_y + cascode_height - 0.5, vdd_y + 0.5)
        drawing.via(dump_x, vdd_y + 0.5, 3, 4)

        # held node up to its bar, the Metal3 through the whole bar field as the tracks above
        bar_y = bar_base + BAR_PITCH * BARS.index(node) + 1.0
        node_x = x - 0.5 * side
        drawing.via(node_x, cascode_y + cascode_height - 0.5, 2, 3)
        vertical(drawing, "m3", node_x, cascode_y + cascode_height - 0.5, bar_base + BAR_PITCH * (len(BARS) - 1) + 1.2)
        drawing.via(node_x, bar_y, 3, 6)

    drawing.box("m4", slot_x(2) - 1, vdd_y, slot_x(8) + 1, vdd_y + 1)
    drawing.label("m4", "vdd", -1, vdd_y, 1, vdd_y + 1)

    # threshold inverters beside their nodes: an n-well strip tied to vdd under the vdd bus, the
    # boost bus over the pmos sources, boost_b to the idle gates and a substrate strip on top
    ntap = drawing.pcell("ntap1", w=f"{2 * edge:.2f}u", l="1u")
    drawing.place(ntap, -edge, vdd_y)
    drawing.box("nwell", -edge - 0.24, vdd_y - 0.24, edge + 0.24, pmos_y + active_box(drawing, detector_cells[0]).top + 0.45)
    for x in WELL_TAPS:
        drawing.via(x, vdd_y + 0.5, 1, 4)
    drawing.place(tap, -edge, tie_y)
    idle_gates = []
    for node, (slot, _) in NODES.items():
        side = 1 if node.endswith("p") else -1
        idle_gates.append(draw_detector(drawing, detector_cells, node, slot_x(slot) - 0.5 * side, side, rows))
    idle_y = idle_gates[0][1]
    idle_edge = max(abs(x) for x, _ in idle_gates)
    drawing.box("m4", -idle_edge - 0.2, idle_y - 0.2, idle_edge + 0.2, idle_y + 0.2)
    drawing.label("m4", "boost_b", -1, idle_y - 0.2, 1, idle_y + 0.2)

    # node bars on TopMetal1, each between two vss shields
    mim = max(drawing.shapes_of(cap, "mim"), key=lambda box: box.area())
    bottom_plate = max(drawing.shapes_of(cap, "m5"), key=lambda box: box.area())
    plate = max(drawing.shapes_of(cap, "tm1"), key=lambda box: box.area())
    margin = (ROW_PITCH - mim.width()) / 2
    margin_x = (COLUMN_PITCH - mim.width()) / 2
    vss_x = COLUMN_PITCH * 2 + margin_x + bottom_plate.right - 0.6
    for index, node in enumerate(BARS):
        y = bar_base + BAR_PITCH * index
        drawing.box("tm1", -edge + 6, y, edge - 6, y + 2)
        drawing.label("tm1", f"s{node}", -2, y, 2, y + 2)
    for index in range(len(BARS) + 1):
        shield_y = bar_base + BAR_PITCH * (index - 0.5) + 1
        drawing.box("tm1", -vss_x - 0.82, shield_y - 0.82, vss_x + 0.82, shield_y + 0.82)
        for side in (-1, 1):
            drawing.via(side * vss_x, shield_y, 3, 6)

    # capacitor array
    def unit_origin(row, column):
        return COLUMN_PITCH * (column - 3) + margin_x, array_y + ROW_PITCH * row + margin

    low, high = unit_origin(0, 0), unit_origin(5, 5)
    sheet = db.Region(db.DBox(low[0] + bottom_plate.left, low[1] + bottom_plate.bottom,
                              high[0] + bottom_plate.right, high[1] + bottom_plate.top).to_itype(0.001))
    for row in range(6):
        for column in range(6):
            x, y = unit_origin(row, column)
            drawing.place(cap, x, y)
            if (row - 1, column - 1) in LIFTS:
                hole = bottom_plate.moved(db.DVector(x, y)).enlarged(0.7, 0.7)
                sheet -= db.Region(hole.to_itype(0.001))
                drawing.box("m5", x + bottom_plate.left, y + bottom_plate.bottom, x + bottom_plate.right, y + bottom_plate.top)
                for offset in (-2.0, 0.0, 2.0):
                    drawing.square("v4", x + plate.center().x + offset, y - 0.3, 0.095)
    drawing.top.shapes(drawing.layer(LAYERS["m5"])).insert(sheet)

    # boost: lift plates to Metal4
    boost_rows = sorted({row + 1 for row, _ in LIFTS})
    boost_edge = high[0] + bottom_plate.right - 1.5
    for row in boost_rows:
        y = unit_origin(row, 0)[1] - 0.3
        drawing.box("m4", -boost_edge, y - 0.2, boost_edge, y + 0.2)
    for side in (-1, 1):
        vertical(drawing, "m4", side * boost_edge, unit_origin(boost_rows[0], 0)[1] - 0.5,
                 unit_origin(boost_rows[-1], 0)[1] - 0.1, half=0.2)
        # down the edge to the detectors' boost bus
        vertical(drawing, "m4", side * boost_edge, rows["boost"] - 0.25, unit_origin(boost_rows[0], 0)[1] - 0.3, half=0.2)
    drawing.box("m4", -boost_edge - 0.2, rows["boost"] - 0.25, boost_edge + 0.2, rows["boost"] + 0.25)
    boost_y = unit_origin(boost_rows[0], 0)[1] - 0.3
    drawing.label("m4", "boost", -1, boost_y - 0.2, 1, boost_y + 0.2)

    # dummy ring plates joined on TopMetal1 and taken to the vss sheet
    ring = [(row, column) for row in range(6) for column in range(6) if row in (0, 5) or column in (0, 5)]
    for row, column in ring:
        x, y = unit_origin(row, column)
        if (row, column + 1) in ring:
            bridge = (x + plate.right - 0.5, y + plate.center().y - 1, x + COLUMN_PITCH + plate.left + 0.5, y + plate.center().y + 1)
            drawing.box("tm1", *bridge)
            drawing.square("tv1", x + plate.right + (COLUMN_PITCH - plate.width()) / 2, y + plate.center().y, 0.21)
        if (row + 1, column) in ring:
            bridge = (x + plate.center().x - 1, y + plate.top - 0.5, x + plate.center().x + 1, y + ROW_PITCH + plate.bottom + 0.5)
            drawing.box("tm1", *bridge)
            drawing.square("tv1", x + plate.center().x, y + plate.top + (ROW_PITCH - plate.height()) / 2, 0.21)

    # node tracks on TopMetal2, each reaching its own units through TopMetal1 tabs
    # every track runs down to the lowest bar, so that the four nodes see the same bar field
    for column, nodes in enumerate(COLUMNS):
        x = unit_origin(1, column + 1)[0] + plate.center().x
        for side, node in zip((-1, 1), TRACKS[column]):
            track_x = x + side * TRACK_OFFSET
            bar_y = bar_base + BAR_PITCH * BARS.index(node) + 1.0
            top_y = unit_origin(max(row for row, unit in enumerate(nodes) if unit == node) + 1, 0)[1] + plate.center().y + 1
            drawing.box("tm2", track_x - 1, bar_base, track_x + 1, top_y)
            drawing.square("tv2", track_x, bar_y, 0.45)
            for row, unit in enumerate(nodes):
                if unit == node:
                    unit_y = unit_origin(row + 1, 0)[1] + plate.center().y
                    drawing.box("tm1", x + side * (plate.width() / 2 - 0.5), unit_y - 1, track_x + side, unit_y + 1)
                    drawing.square("tv2", track_x, unit_y, 0.45)

    # vss: substrate ties and capacitor sheet joined at both edges
    sheet_bottom = low[1] + bottom_plate.bottom
    for side in (-1, 1):
        x = side * vss_x
        drawing.via(x, tap_y + 0.5, 1, 3)
        drawing.via(x, tie_y + 0.5, 1, 3)
        vertical(drawing, "m3", x, tap_y + 0.5, sheet_bottom + 0.5)
        drawing.via(x, sheet_bottom + 0.5, 3, 5)

    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(gds))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
