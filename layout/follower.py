# Follower layout

import os

import pya

OUTPUT = globals().get("output", "build/gds/follower.gds")

# Devices from the schematic, as one unit's (w um, l um, ng)
PAIR_UNIT = (13.0, 0.25, 2)
PAIR_ORDER = "DABBAABBAD"
MIRROR_UNIT = (4.0, 2.0, 2)
MIRROR_DUMMY = (2.0, 2.0, 1)
MIRROR_ORDER = "ABBA"
TAIL_ROW = (36.0, 3.0, 6)
CAP = 51.0

# Layers
ACTIV = (1, 0)
POLY = (5, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
PSD = (14, 0)
NWELL = (31, 0)

# Pitches and widths (um)
WIRE = 0.4
BAR = 0.3
UNIT_GAP = 0.34
MIRROR_GAP = 0.3
TAP_GAP = 0.6
WELL_MARGIN = 0.31
TOP_WIRE = 1.64

# Rows, from the VSS rail (y = 0) up
RAIL_VSS = (0.0, 1.2)
MIRROR_Y = 2.4
MIRROR_BAR = MIRROR_Y + 2.0 + 0.3
INN_BAR = 5.6
PAIR_Y = 6.8
PAIR_TOP = PAIR_Y + 6.5
INP_BAR = PAIR_TOP + 0.6
TAIL_Y = 16.0
TAIL_BAR = (TAIL_Y + 6.0 + 0.18, TAIL_Y + 6.0 + 0.72)
TAIL_UPPER_Y = TAIL_Y + 6.0 + 0.9
RAIL_VDDA = (TAIL_UPPER_Y + 6.0 + 0.5, TAIL_UPPER_Y + 6.0 + 1.7)

# Pair straps over the active, MIR lowest so that its riser never crosses OUT
STRAP_MIR = PAIR_Y + 1.0
STRAP_OUT = PAIR_Y + 3.25
STRAP_TAIL = PAIR_Y + 5.5
STRAP_MIRROR_OUT = MIRROR_Y + 1.0
STRAP_TAIL_ROW = TAIL_Y + 3.0

LEFT = 0.0
PAD_X = 0.45
COLUMN_CENTRE = 15.0

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("follower")


def box(spec, x0, y0, x1, y1):
    top.shapes(layout.layer(*spec)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(spec_text, spec_pin, text, area):
    box(spec_pin, *area)
    centre = pya.DBox(*area).center()
    top.shapes(layout.layer(*spec_text)).insert(pya.DText(text, centre.x, centre.y))


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def via(x, y, bottom="Metal1", upper="Metal2", columns=1, rows=1):
    pcell("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows}, x, y)


def shapes_of(cell, spec, dx, dy):
    found = set()
    shapes = cell.begin_shapes_rec(layout.layer(*spec))
    while not shapes.at_end():
        found.add(shapes.shape().dbbox().transformed(shapes.dtrans()).moved(dx, dy))
        shapes.next()
    return sorted(found, key=lambda item: (item.left, item.bottom))


class Device:
    """A PCell transistor placed by the lower left corner of its active."""

    def __init__(self, kind, size, x, y):
        width, length, fingers = size
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)})
        active = cell.dbbox_per_layer(layout.layer(*ACTIV))
        dx, dy = x - active.left, y - active.bottom
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(dx, dy)))
        self.active = active.moved(dx, dy)
        self.columns = shapes_of(cell, METAL1, dx, dy)
        self.gates = [gate for gate in shapes_of(cell, POLY, dx, dy) if gate.height() > self.active.height()]
        assert len(self.columns) == fingers + 1 and len(self.gates) == fingers
        assert abs(self.active.height() - width / fingers) < 1e-6
        assert all(abs(gate.width() - length) < 1e-6 for gate in self.gates)

    def x(self, index):
        return self.columns[index].center().x

    def column_to(self, index, y):
        column = self.columns[index]
        box(METAL1, column.left, min(column.bottom, y), column.right, max(column.top, y))

    def gates_to(self, y):
        for gate in self.gates:
            box(POLY, gate.left, min(gate.bottom, y), gate.right, max(gate.top, y))

    def strap_vias(self, indices, y):
        for index in indices:
            via(self.x(index), y)


def poly_bar(x0, x1, y0, y1):
    box(POLY, x0, y0, x1, y1)


def gate_contact(x, y):
    via(x, y, "GatPoly", "Metal1")


def active_width(size):
    """Width of a PCell's active: a 0.3 um contact column and 0.38 um of gate spacing per finger."""
    return 0.3 + (size[1] + 0.38) * size[2]


def row_width(sizes, gap):
    return sum(active_width(size) for size in sizes) + gap * (len(sizes) - 1)


# Place the NMOS mirror, dummies at both ends
sizes = [MIRROR_DUMMY] + [MIRROR_UNIT] * len(MIRROR_ORDER) + [MIRROR_DUMMY]
x = COLUMN_CENTRE - row_width(sizes, MIRROR_GAP) / 2
mirror = {"A": [], "B": []}
mirror_dummies = []
for kind in "D" + MIRROR_ORDER + "D":
    device = Device("nmos", MIRROR_DUMMY if kind == "D" else MIRROR_UNIT, x, MIRROR_Y)
    (mirror_dummies if kind == "D" else mirror[kind]).append(device)
    x = device.active.right + MIRROR_GAP
mirror_left = mirror_dummies[0].active.left
mirror_right = mirror_dummies[-1].active.right
print(f"follower: mirror row {mirror_right - mirror_left:.2f} um wide")

# Tie the mirror sources to the VSS rail
for device in mirror["A"] + mirror["B"]:
    device.column_to(0, RAIL_VSS[1])
    device.column_to(2, RAIL_VSS[1])

# Short the mirror dummies to VSS through a contact under each gate
for device in mirror_dummies:
    device.column_to(0, RAIL_VSS[1])
    device.column_to(1, RAIL_VSS[1])
    gate = device.gates[0]
    contact_y = MIRROR_Y - 0.45
    box(POLY, gate.left, contact_y - 0.15, gate.right, gate.bottom)
    gate_contact(gate.center().x, contact_y)
    box(METAL1, gate.center().x - 0.13, RAIL_VSS[1], gate.center().x + 0.13, contact_y + 0.08)

# Join every mirror gate to MIR over the row, and the MNMIR drains to it
mirror_units = sorted(mirror["A"] + mirror["B"], key=lambda device: device.active.left)
for device in mirror_units:
    device.gates_to(MIRROR_BAR)
poly_bar(mirror_units[0].gates[0].left, mirror_units[-1].gates[-1].right, MIRROR_BAR, MIRROR_BAR + BAR)
mir_bar_y = MIRROR_BAR + BAR / 2
for device in mirror["A"]:
    device.column_to(1, mir_bar_y + 0.13)
    gate_contact(device.x(1), mir_bar_y)

# Place the input pair, taps and dummies at both ends
x = COLUMN_CENTRE - row_width([PAIR_UNIT] * len(PAIR_ORDER), UNIT_GAP) / 2
pair = {"A": [], "B": [], "D": []}
for kind in PAIR_ORDER:
    device = Device("pmos", PAIR_UNIT, x, PAIR_Y)
    pair[kind].append(device)
    x = device.active.right + UNIT_GAP
pair_all = sorted(pair["A"] + pair["B"] + pair["D"], key=lambda device: device.active.left)
tap_height = 4.0
tap_y = PAIR_Y + (6.5 - tap_height) / 2
pair_taps = [pair_all[0].active.left - TAP_GAP - 1.0, pair_all[-1].active.right + TAP_GAP]
for tap_x in pair_taps:
    pcell("ntap1", {"w": "1.0u", "l": f"{tap_height}u"}, tap_x, tap_y)
print(f"follower: pair row {pair_taps[1] + 1.0 - pair_taps[0]:.2f} um wide with its taps")

# Gate the pair, INP from above and INN from below
# Run the INP bar over the substrate outside the pair's well and clear of every strap, because
# capacitance from CP_OUT to a moving node (TAIL, OUT, MIR) returns a compare's charge late.
for device in pair["A"]:
    device.gates_to(INP_BAR + BAR)
for device in pair["B"]:
    device.gates_to(INN_BAR)
inp_right = max(gate.right for device in pair["A"] for gate in device.gates)
inn_right = max(gate.right for device in pair["B"] for gate in device.gates)
poly_bar(PAD_X - 0.15, inp_right, INP_BAR, INP_BAR + BAR)
poly_bar(PAD_X - 0.15, inn_right, INN_BAR, INN_BAR + BAR)
gate_contact(PAD_X, INP_BAR + BAR / 2)
gate_contact(PAD_X, INN_BAR + BAR / 2)

# Short the pair dummies to TAIL, their gates through the drain column
for device in pair["D"]:
    contact_y = PAIR_Y - 0.51
    device.gates_to(contact_y - 0.15)
    poly_bar(device.gates[0].left, device.gates[-1].right, contact_y - 0.15, contact_y + 0.15)
    device.column_to(1, contact_y)
    gate_contact(device.x(1), contact_y)

# Strap the pair's drains and sources on Metal2
riser_mir = max(pair_taps[1] + 1.0, mirror_right) + 0.8
riser_out = riser_mir + 1.0
for device in pair["A"]:
    device.strap_vias([1], STRAP_MIR)
    device.strap_vias([0, 2], STRAP_TAIL)
for device in pair["B"]:
    device.strap_vias([1], STRAP_OUT)
    device.strap_vias([0, 2], STRAP_TAIL)
for device in pair["D"]:
    device.strap_vias([0, 1, 2], STRAP_TAIL)
for tap_x in pair_taps:
    box(METAL1, tap_x + 0.08, tap_y + tap_height - 0.2, tap_x + 0.92, STRAP_TAIL + 0.15)
    via(tap_x + 0.5, STRAP_TAIL, columns=2)
first_a = min(device.x(1) for device in pair["A"])
first_b = min(device.x(1) for device in pair["B"])
box(METAL2, first_a - WIRE / 2, STRAP_MIR - WIRE / 2, riser_mir + WIRE / 2, STRAP_MIR + WIRE / 2)
box(METAL2, first_b - WIRE / 2, STRAP_OUT - WIRE / 2, riser_out + WIRE / 2, STRAP_OUT + WIRE / 2)
box(METAL2, pair_taps[0], STRAP_TAIL - WIRE / 2, riser_mir + WIRE / 2, STRAP_TAIL + WIRE / 2)

# Draw the pair's own well, tied to TAIL by its taps
pair_well = pya.DBox(pair_taps[0] - 0.3, PAIR_Y - WELL_MARGIN, pair_taps[1] + 1.3, PAIR_TOP + WELL_MARGIN)
box(NWELL, pair_well.left, pair_well.bottom, pair_well.right, pair_well.top)

# Bring MIR down to the mirror bar and OUT down to the mirror's OUT strap
box(METAL2, riser_mir - WIRE / 2, mir_bar_y - 0.15, riser_mir + WIRE / 2, STRAP_MIR + WIRE / 2)
box(METAL1, mirror_units[0].x(1), mir_bar_y - 0.13, riser_mir + 0.2, mir_bar_y + 0.13)
via(riser_mir, mir_bar_y)
first_mirror_b = min(device.x(1) for device in mirror["B"])
for device in mirror["B"]:
    device.strap_vias([1], STRAP_MIRROR_OUT)
box(METAL2, first_mirror_b - WIRE / 2, STRAP_MIRROR_OUT - WIRE / 2, riser_out + WIRE / 2, STRAP_MIRROR_OUT + WIRE / 2)
box(METAL2, riser_out - WIRE / 2, STRAP_MIRROR_OUT - WIRE / 2, riser_out + WIRE / 2, STRAP_OUT + WIRE / 2)

# Place the tail in two rows of six fingers, columns joined straight through both rows
tail_x = COLUMN_CENTRE - active_width(TAIL_ROW) / 2
tail_lower = Device("pmos", TAIL_ROW, tail_x, TAIL_Y)
tail_upper = Device("pmos", TAIL_ROW, tail_x, TAIL_UPPER_Y)
for index in range(len(tail_lower.columns)):
    supply = index % 2 == 0
    column = tail_lower.columns[index]
    box(METAL1, column.left, column.bottom, column.right, RAIL_VDDA[0] if supply else tail_upper.columns[index].top)
tail_lower.gates_to(TAIL_BAR[1])
box(PSD, tail_lower.active.left - 0.18, tail_lower.active.top, tail_lower.active.right + 0.18, tail_upper.active.bottom)
tail_upper.gates_to(TAIL_BAR[0])
poly_bar(PAD_X - 0.15, tail_lower.gates[-1].right, TAIL_BAR[0], TAIL_BAR[1])
vbp_y = (TAIL_BAR[0] + TAIL_BAR[1]) / 2
gate_contact(PAD_X, vbp_y)

# Take TAIL from the tail's drains to the pair's sources
tail_drains = list(range(1, len(tail_lower.columns), 2))
tail_lower.strap_vias(tail_drains, STRAP_TAIL_ROW)
box(METAL2, tail_lower.x(1) - WIRE / 2, STRAP_TAIL_ROW - WIRE / 2, riser_mir + WIRE / 2, STRAP_TAIL_ROW + WIRE / 2)
box(METAL2, riser_mir - WIRE / 2, STRAP_TAIL - WIRE / 2, riser_mir + WIRE / 2, STRAP_TAIL_ROW + WIRE / 2)

# Draw the tail's well, tied to VDDA under the rail
# Keep the first tap 1.3 um inside the well's side, because its own buried layer
# would otherwise leave a corner of the deck's generated one under 1 um (NBL.a).
tap_y = (RAIL_VDDA[0] + RAIL_VDDA[1]) / 2 - 0.39
x = tail_lower.active.left + 1.0
while x + 1.0 < tail_lower.active.right:
    pcell("ntap1", {"w": "1.0u", "l": "0.78u"}, x, tap_y)
    x += 4.0
tail_well = pya.DBox(tail_lower.active.left - WELL_MARGIN, TAIL_Y - WELL_MARGIN,
                     tail_lower.active.right + WELL_MARGIN, tap_y + 0.78 + 0.3)
box(NWELL, tail_well.left, tail_well.bottom, tail_well.right, tail_well.top)

# Place the compensation capacitor beside OUT, top plate on OUT
cap_x = riser_out + 1.9
cap_y = RAIL_VSS[1] + 0.6
pcell("cmim", {"w": f"{CAP}u", "l": f"{CAP}u"}, cap_x, cap_y)
width = cap_x + CAP + 0.6
out_via_y = (STRAP_MIRROR_OUT + STRAP_OUT) / 2
box(METAL2, riser_out - WIRE / 2, out_via_y - 0.35, riser_out + WIRE / 2, out_via_y + 0.35)
via(riser_out, out_via_y, "Metal2", "TopMetal1", 2, 2)
box(TOPMETAL1, riser_out, out_via_y - TOP_WIRE / 2, cap_x + 2.0, out_via_y + TOP_WIRE / 2)

# Take the bottom plate down to the VSS rail
box(METAL5, cap_x, 0.2, cap_x + CAP, RAIL_VSS[1] + 0.2)
x = cap_x + 1.0
while x < cap_x + CAP - 0.5:
    via(x, (RAIL_VSS[0] + RAIL_VSS[1]) / 2, "Metal1", "Metal5", 2, 2)
    x += 3.0

# Draw the rails and tap the substrate
box(METAL1, LEFT, RAIL_VSS[0], width, RAIL_VSS[1])
box(METAL1, LEFT, RAIL_VDDA[0], tail_well.right, RAIL_VDDA[1])
x = mirror_left
while x + 0.78 < mirror_right:
    pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, x, (RAIL_VSS[0] + RAIL_VSS[1]) / 2 - 0.39)
    x += 4.0

# Label the ports and the probed nets
pad = 0.25
label(METAL1_TEXT, METAL1_PIN, "VDDA", (LEFT, RAIL_VDDA[0], LEFT + 1.0, RAIL_VDDA[1]))
label(METAL1_TEXT, METAL1_PIN, "VSS", (LEFT, RAIL_VSS[0], LEFT + 1.0, RAIL_VSS[1]))
for name, y in (("INP", INP_BAR + BAR / 2), ("INN", INN_BAR + BAR / 2), ("VBP", vbp_y)):
    box(METAL1, PAD_X - pad, y - 0.15, PAD_X + pad, y + 0.15)
    label(METAL1_TEXT, METAL1_PIN, name, (PAD_X - pad, y - 0.15, PAD_X + pad, y + 0.15))
label(METAL2_TEXT, METAL2_PIN, "OUT", (riser_out - WIRE / 2, STRAP_MIRROR_OUT, riser_out + WIRE / 2, STRAP_OUT))
label(METAL2_TEXT, METAL2_PIN, "TAIL", (riser_mir - WIRE / 2, STRAP_TAIL, riser_mir + WIRE / 2, STRAP_TAIL_ROW))
label(METAL1_TEXT, METAL1_PIN, "MIR", (mirror_units[0].x(1), mir_bar_y - 0.13, riser_mir, mir_bar_y + 0.13))

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
bounds = top.dbbox()
print(f"follower: {bounds.width():.2f} x {bounds.height():.2f} um, INP bar {inp_right - PAD_X:.2f} um, wrote {OUTPUT}")
