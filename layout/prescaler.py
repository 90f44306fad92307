# Prescaler layout

import os

import pya

OUTPUT = globals().get("output", "build/gds/prescaler.gds")

# Ring devices from the schematic, as (w um, ng)
STAGES = [
    {"header": (0.7, 1), "pmos": (0.6, 1), "nmos": (0.4, 1), "footer": (0.5, 1)},
    {"header": (0.6, 1), "pmos": (0.5, 1), "nmos": (2.5, 2), "footer": (2.5, 2)},
    {"header": (1.3, 2), "pmos": (1.8, 2), "nmos": (0.5, 1), "footer": (1.0, 1)},
    {"header": (0.6, 1), "pmos": (0.6, 1), "nmos": (2.5, 2), "footer": (2.5, 2)},
    {"header": (0.5, 1), "pmos": (0.5, 1), "nmos": (0.3, 1), "footer": (0.4, 1)},
]
MODULUS_STAGE = 2
SWITCH = (1.3, 2)
# Keeper select (gate DIV5) and keeper (gate n3) in series, one finger each, in
# the free slot of the stage after the modulus stage
KEEPER = (0.6, 2)
KEEPER_STAGE = 3
BUFFER = [{"pmos": (0.3, 1), "nmos": (0.2, 1)}, {"pmos": (0.6, 1), "nmos": (0.4, 1)}]
# PD cut in series with the first PMOS and PD clamp across the first NMOS
POWER_DOWN = {"pmos": (0.6, 1), "nmos": (0.15, 1)}

# Layers
ACTIV = (1, 0)
POLY = (5, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
METAL3 = (30, 0)
PSD = (14, 0)
NWELL = (31, 0)

# Rules and pitches (um)
SPACE = 0.18
RAIL_SPACE = 0.22
WIRE = 0.2
GAP = 0.3
CLEAR = 0.45

# Horizontal bands, from the top of the NMOS actives (y = 0) up
NMOS_JOG = (0.18, 0.38)
Y_DATA = 0.66
Y_CK = 1.12
PMOS_BUS = (1.41, 1.61)
Y_PMOS = 1.79

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("prescaler")


def box(spec, x0, y0, x1, y1):
    top.shapes(layout.layer(*spec)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(spec_text, text, x, y, spec_pin=None, pin=None):
    top.shapes(layout.layer(*spec_text)).insert(pya.DText(text, x, y))
    if spec_pin:
        box(spec_pin, *pin)


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def via(x, y, bottom="Metal1", upper="Metal2"):
    pcell("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": 1, "vn_rows": 1}, x, y)


def shapes_of(cell, spec, dx, dy):
    found = set()
    shapes = cell.begin_shapes_rec(layout.layer(*spec))
    while not shapes.at_end():
        found.add(shapes.shape().dbbox().transformed(shapes.dtrans()).moved(dx, dy))
        shapes.next()
    return sorted(found, key=lambda item: (item.left, item.bottom))


class Device:
    """A PCell transistor placed by the left edge of its active, PMOS by the
    bottom of the active at Y_PMOS and NMOS by its top at 0."""

    def __init__(self, kind, size, x):
        width, fingers = size
        self.kind = kind
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": "0.13u", "ng": str(fingers)})
        active = cell.dbbox_per_layer(layout.layer(*ACTIV))
        dx = x - active.left
        dy = Y_PMOS - active.bottom if kind == "pmos" else -active.top
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(dx, dy)))
        self.active = active.moved(dx, dy)
        self.columns = shapes_of(cell, METAL1, dx, dy)
        self.fingers = shapes_of(cell, POLY, dx, dy)
        assert len(self.columns) == fingers + 1 and len(self.fingers) == fingers

    def x(self, index):
        return self.columns[index].center().x

    def to_y(self, index, y):
        """Extend a contact column on Metal1 to y."""
        column = self.columns[index]
        box(METAL1, column.left, min(column.bottom, y), column.right, max(column.top, y))

    def jog(self, index, x):
        """Join a column to a strap at x inside the active's height."""
        column = self.columns[index]
        if self.kind == "pmos":
            box(METAL1, column.left, column.bottom, x, column.bottom + WIRE)
        else:
            box(METAL1, column.left, column.top - WIRE, x, column.top)

    def gates_to(self, y):
        for finger in self.fingers:
            if self.kind == "pmos":
                box(POLY, finger.left, y, finger.right, finger.bottom)
            else:
                box(POLY, finger.left, finger.top, finger.right, y)

    def gate_xs(self):
        return [finger.center().x for finger in self.fingers]


def gate_bar(devices, y, upper, single=False):
    """Poly bar across the devices' gate lines at y, contacted at its first
    finger or at every finger a via pitch apart."""
    xs = sorted(x for device in devices for x in device.gate_xs())
    for device in devices:
        device.gates_to(y)
    box(POLY, xs[0] - 0.15, y - 0.15, xs[-1] + 0.15, y + 0.15)
    contacts = []
    for x in xs[:1] if single else xs:
        if not contacts or x - contacts[-1] > 0.5:
            contacts.append(x)
            via(x, y, "GatPoly", upper)

    # Widen the via landings to the Metal1 minimum area
    if upper != "Metal1":
        box(METAL1, contacts[0] - 0.225, y - 0.105, contacts[-1] + 0.225, y + 0.105)
    return contacts


def strap(x, y0, y1):
    box(METAL1, x - WIRE / 2, y0, x + WIRE / 2, y1)


def data_route(x_from, contacts):
    box(METAL1, x_from - WIRE / 2, Y_DATA - WIRE / 2, contacts[-1] + 0.13, Y_DATA + WIRE / 2)


# Vertical extent of rails and bridges, set by the tallest devices
pmos_top = Y_PMOS + max(size[0] / size[1] for stage in STAGES for size in (stage["header"], stage["pmos"]))
nmos_bottom = -max(size[0] / size[1] for stage in STAGES for size in (stage["nmos"], stage["footer"]))
PMOS_BRIDGE = (pmos_top + SPACE, pmos_top + SPACE + WIRE)
NMOS_BRIDGE = (nmos_bottom - SPACE - WIRE, nmos_bottom - SPACE)
switch_top = Y_PMOS + SWITCH[0] / SWITCH[1]
Y_SWITCH = switch_top + SPACE + 0.15
rail_bottom = max(PMOS_BRIDGE[1], Y_SWITCH + 0.105) + RAIL_SPACE
RAIL_P = (rail_bottom, rail_bottom + 1.1)
RAIL_N = (NMOS_BRIDGE[0] - RAIL_SPACE - 1.1, NMOS_BRIDGE[0] - RAIL_SPACE)
Y_RETURN = (RAIL_N[0] + RAIL_N[1]) / 2

# Give every stage room for the switch, so that the ring nodes cross equal widths
switch_width = 0.81 + 0.51 * (SWITCH[1] - 1)
slot = switch_width + GAP + 0.81 + 0.51 * (max(stage["header"][1] for stage in STAGES) - 1)

# Place the stages in ring order
x_return = 0.5
previous = x_return
clock_contacts = []
straps = []
routes = []
pmos_devices = []
for index, stage in enumerate(STAGES):
    origin = previous + CLEAR - 0.15
    header_width = 0.81 + 0.51 * (stage["header"][1] - 1)
    footer_width = 0.81 + 0.51 * (stage["footer"][1] - 1)
    header = Device("pmos", stage["header"], origin + slot - header_width)
    footer = Device("nmos", stage["footer"], origin + slot - footer_width)
    upper = Device("pmos", stage["pmos"], origin + slot + GAP)
    lower = Device("nmos", stage["nmos"], origin + slot + GAP)
    switch = Device("pmos", SWITCH, origin) if index == MODULUS_STAGE else None
    pmos_devices += [header, upper] + ([switch] if switch else [])
    out = max(upper.x(-1), lower.x(-1)) + CLEAR

    # Tie the supply columns
    for column in range(0, len(header.columns), 2):
        header.to_y(column, RAIL_P[0])
    for column in range(0, len(footer.columns), 2):
        footer.to_y(column, RAIL_N[1])

    # Join the header node
    if switch is None and len(header.columns) == 2 and len(upper.columns) == 2:
        box(METAL1, header.x(1), Y_PMOS, upper.x(0), Y_PMOS + WIRE)
    else:
        taps = [(header, 1), (upper, (len(upper.columns) - 1) // 2)] + ([(switch, 1)] if switch else [])
        for device, column in taps:
            device.to_y(column, PMOS_BUS[0])
        joined = [device.x(column) for device, column in taps]
        box(METAL1, min(joined) - WIRE / 2, PMOS_BUS[0], max(joined) + WIRE / 2, PMOS_BUS[1])

    # Join the footer node
    if len(footer.columns) == 2 and len(lower.columns) == 2:
        box(METAL1, footer.x(1), -WIRE, lower.x(0), 0)
    else:
        footer.to_y(1, NMOS_JOG[1])
        lower.to_y(0, NMOS_JOG[1])
        box(METAL1, footer.x(1) - WIRE / 2, NMOS_JOG[0], lower.x(0) + WIRE / 2, NMOS_JOG[1])
    if len(lower.columns) == 3:
        lower.to_y(0, NMOS_BRIDGE[0])
        lower.to_y(2, NMOS_BRIDGE[0])
        box(METAL1, lower.x(0) - WIRE / 2, NMOS_BRIDGE[0], lower.x(2) + WIRE / 2, NMOS_BRIDGE[1])

    # Join the output node to its strap, over the top of a two-finger PMOS
    if len(upper.columns) == 3:
        upper.to_y(0, PMOS_BRIDGE[1])
        upper.to_y(2, PMOS_BRIDGE[1])
        box(METAL1, upper.x(0) - WIRE / 2, PMOS_BRIDGE[0], upper.x(2) + WIRE / 2, PMOS_BRIDGE[1])
    upper.jog(-1, out)
    if len(lower.columns) == 3:
        lower.to_y(1, NMOS_JOG[1])
        box(METAL1, lower.x(1) - WIRE / 2, NMOS_JOG[0], out, NMOS_JOG[1])
        bottom = NMOS_JOG[0]
    else:
        lower.jog(-1, out)
        bottom = -WIRE
    strap(out, bottom, Y_PMOS + WIRE)
    label(METAL1_TEXT, f"n{index}", out, Y_CK)

    # Gate the stage from the previous node and the clock
    contacts = gate_bar([upper, lower], Y_DATA, "Metal1", single=True)
    data_route(previous, contacts)
    routes.append(contacts[-1] + 0.13 - previous + WIRE / 2)
    clock_contacts += gate_bar([header, footer], Y_CK, "Metal2")

    # Gate the modulus switch from above, so that DIV5 never crosses the ring
    if switch:
        switch_x = switch.x(1)
        for column in range(0, len(switch.columns), 2):
            switch.to_y(column, RAIL_P[0])
        box(POLY, min(switch.fingers[0].left, switch_x - 0.15), switch.fingers[0].top - 0.05,
            max(switch.fingers[-1].right, switch_x + 0.15), Y_SWITCH + 0.15)
        via(switch_x, Y_SWITCH, "GatPoly", "Metal2")
        box(METAL1, switch_x - 0.225, Y_SWITCH - 0.105, switch_x + 0.225, Y_SWITCH + 0.105)

    # Hold n2 low in the decision half period of divide-by-5: the select's drain
    # on n2, the keeper's source on this stage's footer node, gates from below
    if index == KEEPER_STAGE:
        assert len(footer.columns) == 3
        keeper = Device("nmos", KEEPER, origin)
        keeper.jog(0, previous)

        # Lengthen the unconnected middle contact to the Metal1 minimum area
        keeper.to_y(1, 0.3)
        keeper.to_y(2, NMOS_JOG[1])
        box(METAL1, keeper.x(2) - WIRE / 2, NMOS_JOG[0], footer.x(1), NMOS_JOG[1])
        select, hold = keeper.fingers
        select_x, hold_x = select.center().x, hold.center().x
        y_select, y_hold = keeper.active.bottom - 0.3, keeper.active.bottom - 0.8
        for finger, y in ((select, y_select), (hold, y_hold)):
            box(POLY, finger.left, y, finger.right, finger.bottom)
            box(POLY, finger.center().x - 0.15, y - 0.15, finger.center().x + 0.15, y + 0.15)
            box(METAL1, finger.center().x - 0.225, y - 0.105, finger.center().x + 0.225, y + 0.105)
        via(select_x, y_select, "GatPoly", "Metal3")
        box(METAL2, select_x - 0.25, y_select - 0.15, select_x + 0.25, y_select + 0.15)

        # Feed n3 back on Metal2 under the stage, from its strap carried down
        via(hold_x, y_hold, "GatPoly", "Metal2")
        box(METAL2, hold_x - 0.15, y_hold - WIRE / 2, out, y_hold + WIRE / 2)
        strap(out, y_hold - 0.105, bottom)
        via(out, y_hold)

    straps.append(out)
    previous = out

# Add the PO buffer, a NOR of n4 and PD and then an inverter
first, second = BUFFER
upper = Device("pmos", first["pmos"], previous + CLEAR - 0.15)
lower = Device("nmos", first["nmos"], previous + CLEAR - 0.15)
cut = Device("pmos", POWER_DOWN["pmos"], upper.active.right + GAP)
clamp = Device("nmos", POWER_DOWN["nmos"], lower.active.right + GAP)
pmos_devices += [upper, cut]
out = max(cut.x(1), clamp.x(1)) + CLEAR

# Join the n4 device to the cut on VDDA
box(METAL1, upper.x(1), Y_PMOS, cut.x(0), Y_PMOS + WIRE)
cut.to_y(1, RAIL_P[0])
lower.to_y(0, RAIL_N[1])
clamp.to_y(1, RAIL_N[1])

# Bring po_b out under the cut on the PMOS bus, and over the clamp's source
upper.to_y(0, PMOS_BUS[0])
box(METAL1, upper.x(0) - WIRE / 2, PMOS_BUS[0], out, PMOS_BUS[1])
box(METAL1, lower.x(1), -WIRE, clamp.x(0), 0)
clamp.to_y(0, NMOS_JOG[1])
box(METAL1, clamp.x(0) - WIRE / 2, NMOS_JOG[0], out, NMOS_JOG[1])
strap(out, NMOS_JOG[0], PMOS_BUS[1])

# Gate the NOR from n4 and PD
data_route(previous, gate_bar([upper, lower], Y_DATA, "Metal1", single=True))
pd_x = gate_bar([cut, clamp], Y_CK, "Metal2")[0]
inputs = out

# Add the output inverter
upper = Device("pmos", second["pmos"], inputs + CLEAR - 0.15)
lower = Device("nmos", second["nmos"], inputs + CLEAR - 0.15)
pmos_devices.append(upper)
upper.to_y(0, RAIL_P[0])
lower.to_y(0, RAIL_N[1])
out = max(upper.x(1), lower.x(1)) + CLEAR
upper.jog(1, out)
lower.jog(1, out)
strap(out, -WIRE, Y_PMOS + WIRE)
data_route(inputs, gate_bar([upper, lower], Y_DATA, "Metal1", single=True))
inputs = out
po_x = inputs
width = po_x + 0.6

# Close the ring on Metal2 over the VSS rail, away from the ring nodes
last = straps[-1]
via(last, Y_DATA)
box(METAL2, last - WIRE / 2, Y_RETURN - WIRE / 2, last + WIRE / 2, Y_DATA)
box(METAL2, x_return - WIRE / 2, Y_RETURN - WIRE / 2, last + WIRE / 2, Y_RETURN + WIRE / 2)
box(METAL2, x_return - WIRE / 2, Y_RETURN - WIRE / 2, x_return + WIRE / 2, Y_DATA)
via(x_return, Y_DATA)

# Draw the clock spine
box(METAL2, 0, Y_CK - 0.14, max(clock_contacts) + 0.145, Y_CK + 0.14)

# Bring DIV5 to the top edge, and down to the keeper's select on Metal3, which
# crosses only n2's input wire to stage 3, two metals below
box(METAL2, switch_x - WIRE / 2, Y_SWITCH, switch_x + WIRE / 2, RAIL_P[1] + 0.3)
box(METAL2, min(switch_x, select_x) - 0.15, RAIL_P[1], max(switch_x, select_x) + 0.15, RAIL_P[1] + 0.3)
via(select_x, RAIL_P[1] + 0.15, "Metal2", "Metal3")
box(METAL3, select_x - WIRE / 2, y_select, select_x + WIRE / 2, RAIL_P[1] + 0.15)

# Bring PD to the top edge over the PMOS row, clear of every ring node
box(METAL2, pd_x - WIRE / 2, Y_CK, pd_x + WIRE / 2, RAIL_P[1] + 0.3)

# Draw the rails and tap the well
box(METAL1, 0, RAIL_P[0], width, RAIL_P[1])
box(METAL1, 0, RAIL_N[0], width, RAIL_N[1])
well_left = min(device.active.left for device in pmos_devices) - 0.31
well_right = max(device.active.right for device in pmos_devices) + 0.31
tap_y = RAIL_P[0] + 0.05
x = well_left + 0.3
while x + 1.0 < well_right - 0.3:
    pcell("ntap1", {"w": "1.0u", "l": "0.78u"}, x, tap_y)
    x += 4.0

# Keep the NWell under 3 um tall, because the DRC deck generates buried layer
# inside a wider well and then fails it on NBL.a
well = pya.DBox(well_left, Y_PMOS - 0.31, well_right, tap_y + 0.78 + 0.24)
assert well.height() < 3.0
box(NWELL, well.left, well.bottom, well.right, well.top)

# Cover the PMOS row with one implant, so that no two devices leave a pSD notch
box(PSD, well_left + 0.13, Y_PMOS - 0.3, well_right - 0.13, pmos_top + 0.3)

# Tap the substrate under the VSS rail
x = 0.4
while x + 0.78 < width - 0.3:
    pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, x, (RAIL_N[0] + RAIL_N[1]) / 2 - 0.39)
    x += 4.0

# Label the ports and the probed ring nodes
label(METAL1_TEXT, "VDDA", 0.3, (RAIL_P[0] + RAIL_P[1]) / 2, METAL1_PIN, (0, RAIL_P[0], width, RAIL_P[1]))
label(METAL1_TEXT, "VSS", 0.3, (RAIL_N[0] + RAIL_N[1]) / 2, METAL1_PIN, (0, RAIL_N[0], width, RAIL_N[1]))
label(METAL2_TEXT, "CK", 0.15, Y_CK, METAL2_PIN, (0, Y_CK - 0.14, 0.3, Y_CK + 0.14))
label(METAL2_TEXT, "DIV5", switch_x, RAIL_P[1] + 0.15, METAL2_PIN,
      (switch_x - WIRE / 2, RAIL_P[1], switch_x + WIRE / 2, RAIL_P[1] + 0.3))
label(METAL2_TEXT, "PD", pd_x, RAIL_P[1] + 0.15, METAL2_PIN,
      (pd_x - WIRE / 2, RAIL_P[1], pd_x + WIRE / 2, RAIL_P[1] + 0.3))
label(METAL1_TEXT, "PO", po_x, Y_CK, METAL1_PIN, (po_x - WIRE / 2, Y_CK - 0.2, po_x + WIRE / 2, Y_CK + 0.2))

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
lengths = " ".join(f"{length:.2f}" for length in routes)
print(f"prescaler: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, "
      f"inputs of stages 0 to 4 routed over {lengths} um, wrote {OUTPUT}")
