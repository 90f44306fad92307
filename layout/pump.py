# Pump layout

import os
import re

import pya

OUTPUT = globals().get("output", "build/gds/pump.gds")
NETLIST = globals().get("netlist", "build/netlist/lvs/pump.spice")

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

# Wires and tracks (um)
WIRE = 0.16
TRACK = 0.2
PITCH = 0.5
PAD = 0.55

# Mirror rows, one letter a unit finger, dummies added at both ends
NMOS_ROW = "BLB" + "RD" * 8 + "R" + "BLB"
NMOS_UNITS = {"B": ("MNBIAS", "VBN"), "R": ("MNREF", "NR"), "D": ("MNDN", "SD"), "L": ("MNLSINK", "V1")}
PMOS_ROW = "L" + "PU" * 4 + "DS" + "UP" * 4 + "L"
PMOS_UNITS = {"P": ("MPREF", "PR"), "U": ("MPUP", "SU"), "D": ("MPDIODE", "VBP_DIODE"),
              "S": ("MPSHIFT", "VCAS"), "L": ("MPLSRC", "W")}

# Heights, from the VSS rail at the bottom
RAIL_VSS = (0.0, 1.0)
BAR_N = (1.5, 1.8)
ROW_N = 2.3
CHANNEL_A = 6.7
ROW_2 = 15.7
RAIL_VSS_MID = (21.5, 22.5)
RAIL_VDDA_MID = (23.1, 24.1)
ROW_3 = 25.0
CHANNEL_B = 31.4
ROW_P = 39.9
BAR_P = (46.4, 46.7)
RAIL_VDDA = (47.2, 48.4)

# Tracks, listed from the bottom of each channel, with nets that share a track right of the first
# SD runs between SENSE and CP_OUT, which both sit at the output level, because SD jumps from DUMP's
# level to the output's when DN switches, and its capacitance to any fixed net is charged from CP_OUT.
TRACKS_A = ["VBN", "NR", "V1", "Y GUARD", "VCAS PDB", "VBP_DIODE", "IBIAS", "SENSE", "SD", "CP_OUT", "TEST",
            "DUMP", "TM_MEAS", "measb", "GDD", "GDO PD"]
TRACKS_B = ["GUO PD", "GUD measmid PDB", "TM_MEAS", "measb", "DUMP", "CP_OUT", "SENSE", "Y", "V1", "W", "SU",
            "PR", "VBP_DIODE", "VCAS", "VBP"]
PORTS = ["VDDA", "VSS", "IBIAS", "PD", "TM_MEAS", "GUO", "GUD", "GDO", "GDD", "SU", "SD", "CP_OUT", "TEST",
         "DUMP", "VBP_DIODE", "VBP", "VBN"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pump")
placed = {}
taps = []


def box(spec, x0, y0, x1, y1):
    top.shapes(layout.layer(*spec)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pcell(name, params, trans):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


def via(x, y, bottom="Metal1", upper="Metal2"):
    pcell("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": 1, "vn_rows": 1}, pya.DTrans(x, y))


def shapes_of(cell, spec, trans):
    found = set()
    shapes = cell.begin_shapes_rec(layout.layer(*spec))
    while not shapes.at_end():
        found.add(shapes.shape().dbbox().transformed(shapes.dtrans()).transformed(trans))
        shapes.next()
    return sorted(found, key=lambda item: (item.left, item.bottom))


def label(text, x, y, spec_text=METAL2_TEXT, spec_pin=METAL2_PIN, size=(0.29, 0.2)):
    top.shapes(layout.layer(*spec_text)).insert(pya.DText(text, x, y))
    if text in PORTS:
        box(spec_pin, x - size[0] / 2, y - size[1] / 2, x + size[0] / 2, y + size[1] / 2)


def netlist_lines(path):
    with open(path) as netlist:
        return re.sub(r"\n\+", " ", netlist.read()).splitlines()


def ntap(x, y):
    """An n-well tie 1 um wide (NBL.a), returning its Metal1."""
    cell = pcell("ntap1", {"w": "1.0u", "l": "0.78u"}, pya.DTrans(x, y))
    taps.append(pya.DBox(x - 0.24, y - 0.24, x + 1.24, y + 1.02))
    return shapes_of(cell, METAL1, pya.DTrans(x, y))[0]


def nwell(x0, y0, x1, y1):
    """The DRC deck generates buried layer 1 um inside a wide well, and a tie's
    own buried layer that sticks out of it fails NBL.a, so every tie must sit
    inside that margin."""
    well = pya.DBox(x0, y0, x1, y1)
    inner = well.enlarged(-1.0, -1.0)
    for tap in taps:
        assert not well.overlaps(tap) or tap.inside(inner), f"tie at {tap} too near the edge of {well}"
    box(NWELL, x0, y0, x1, y1)
    return well


def schematic_sizes(path):
    sizes = {}
    for line in netlist_lines(path):
        if re.match(r"^M\w+ ", line):
            values = dict(re.findall(r"(\w+)=([\d.e+-]+)u?\b", line))
            sizes[line.split()[0][1:]] = (float(values["w"]), float(values["l"]), int(values["ng"]))
    return sizes


def resistor_size(path):
    for line in netlist_lines(path):
        if line.startswith("RR1 "):
            found = re.search(r"\bw=([\d.e+-]+) l=([\d.e+-]+)", line)
            return float(found.group(1)) * 1e6, float(found.group(2)) * 1e6
    raise SystemExit(f"pump: no R1 in {path}")


class Device:
    """A PCell transistor placed by the lower left corner of its active."""

    def __init__(self, kind, name, width, length, fingers, x, y):
        params = {"w": f"{round(width * fingers, 4):g}u", "l": f"{length:g}u", "ng": str(fingers)}
        cell = layout.create_cell(kind, "SG13_dev", params)
        active = max(shapes_of(cell, ACTIV, pya.DTrans()), key=lambda item: item.area())
        trans = pya.DTrans(x - active.left, y - active.bottom)
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        self.active = active.transformed(trans)
        self.columns = shapes_of(cell, METAL1, trans)
        self.gates = shapes_of(cell, POLY, trans)
        assert len(self.columns) == fingers + 1 and len(self.gates) == fingers, name
        if name:
            total = placed.setdefault(name, [0.0, length, 0])
            total[0] += width * fingers
            total[2] += fingers

    def x(self, index):
        return self.columns[index].center().x

    def column_to(self, index, y):
        column = self.columns[index]
        box(METAL1, column.left, min(column.bottom, y), column.right, max(column.top, y))

    def gate(self, below):
        """Contact the gates beyond the active, at the middle of a long gate or
        beside the first column of a short one. Returns the contact."""
        edge = self.active.bottom if below else self.active.top
        y = edge - PAD if below else edge + PAD
        for finger in self.gates:
            end = finger.bottom if below else finger.top
            box(POLY, finger.left, end, finger.right, y)
        if len(self.gates) > 1:
            box(POLY, self.gates[0].left, y - 0.15, self.gates[-1].right, y + 0.15)
            x = self.gates[1].center().x if len(self.gates) > 1 else self.gates[0].center().x
        elif self.gates[0].width() >= 1.0:
            x = self.gates[0].center().x
        else:
            x = self.x(0) - 0.6
            box(POLY, x - 0.15, y - 0.15, self.gates[0].right, y + 0.15)
        via(x, y, "GatPoly", "Metal1")
        return x, y


class Channel:
    """Horizontal Metal2 tracks, one a net, reached by Metal1 stubs from the
    rows above and below and by Metal3 links between the channels."""

    def __init__(self, name, bottom, slots):
        self.name = name
        self.slots = [slot.split() for slot in slots]
        self.y = {net: bottom + TRACK / 2 + PITCH * index for index, slot in enumerate(self.slots) for net in slot}
        self.top = bottom + PITCH * (len(slots) - 1) + TRACK
        self.reach = {net: [] for net in self.y}
        self.stubs = []

    def drop(self, net, x, y):
        track = self.y[net]
        box(METAL1, x - WIRE / 2, min(y, track), x + WIRE / 2, max(y, track))
        via(x, track)
        self.reach[net].append(x)
        self.stubs.append((x, min(y, track) - 0.105, max(y, track) + 0.105, net))

    def touch(self, net, x):
        self.reach[net].append(x)

    def extent(self, net):
        """A track's Metal2, kept even for one via to the minimum area."""
        xs = self.reach[net]
        return min(xs) - 0.145, max(max(xs), min(xs) + 0.6) + 0.145

    def draw(self):
        for net, xs in self.reach.items():
            if xs:
                left, right = self.extent(net)
                box(METAL2, left, self.y[net] - TRACK / 2, right, self.y[net] + TRACK / 2)

    def check(self):
        """Stop on two stubs of different nets that would touch."""
        for index, (x, low, high, net) in enumerate(self.stubs):
            for other_x, other_low, other_high, other_net in self.stubs[index + 1:]:
                if net != other_net and abs(x - other_x) < 0.47 and low < other_high + 0.18 and other_low < high + 0.18:
                    raise SystemExit(f"pump: {net} and {other_net} stubs meet at x = {x:.2f} in channel {self.name}")
                if net == other_net and 0 < abs(x - other_x) < 0.47:
                    raise SystemExit(f"pump: two {net} vias crowd at x = {x:.2f} in channel {self.name}")
        for slot in self.slots:
            spans = sorted(self.extent(net) + (net,) for net in slot if self.reach[net])
            for (_, right, net), (left, _, other_net) in zip(spans, spans[1:]):
                if left - right < 0.3:
                    raise SystemExit(f"pump: {net} and {other_net} meet on one track in channel {self.name}")


def link(net, x):
    """Join a net's tracks in both channels with Metal3."""
    low, high = channel_a.y[net], channel_b.y[net]
    via(x, low, "Metal2", "Metal3")
    via(x, high, "Metal2", "Metal3")
    box(METAL3, x - 0.1, low - 0.1, x + 0.1, high + 0.1)
    channel_a.touch(net, x)
    channel_b.touch(net, x)


def jumper(x, y0, y1):
    """Metal2 over a rail, from a gate contact to the rail beyond it."""
    via(x, y0)
    via(x, y1)
    box(METAL1, x - 0.15, y0 - 0.16, x + 0.15, y0 + 0.16)
    box(METAL2, x - 0.1, min(y0, y1), x + 0.1, max(y0, y1))


sizes = schematic_sizes(NETLIST)
channel_a = Channel("A", CHANNEL_A, TRACKS_A)
channel_b = Channel("B", CHANNEL_B, TRACKS_B)
assert channel_a.top < ROW_2 - PAD - 0.4 and channel_b.top < ROW_P - PAD - 0.4


def unit(name):
    width, length, fingers = sizes[name]
    return width / fingers, length


# Place the NMOS mirror row, sources to VSS, drains to channel A, gates on one bar
nmos_width, nmos_length = unit("MNBIAS")
nmos_pitch = nmos_length + 1.0
x_nmos = 3.0
row = []
for index, letter in enumerate("-" + NMOS_ROW + "-"):
    name, net = NMOS_UNITS.get(letter, (None, None))
    if name:
        assert unit(name) == (nmos_width, nmos_length), name
    device = Device("nmos", name, nmos_width, nmos_length, 1, x_nmos + index * nmos_pitch, ROW_N)
    device.column_to(0, RAIL_VSS[1])
    if name:
        channel_a.drop(net, device.x(1), device.active.top)
        finger = device.gates[0]
        box(POLY, finger.left, BAR_N[1], finger.right, finger.bottom)
    else:
        device.column_to(1, RAIL_VSS[1])
        x, y = device.gate(below=False)
        device.column_to(0, y + 0.08)
        box(METAL1, device.columns[0].left, y - 0.08, x + 0.13, y + 0.08)
    row.append(device)
nmos_left, nmos_right = row[0].active.left, row[-1].active.right
box(POLY, x_nmos - 1.15, BAR_N[0], row[-2].gates[0].right, BAR_N[1])
via(x_nmos - 1.0, sum(BAR_N) / 2, "GatPoly", "Metal1")
channel_a.drop("VBN", x_nmos - 1.0, sum(BAR_N) / 2)
center = (nmos_left + nmos_right) / 2

# Place the PMOS mirror row, sources to VDDA, drains to channel B, gates on one bar
pmos_width, pmos_length = unit("MPREF")
pmos_pitch = pmos_length + 1.2
count = len(PMOS_ROW) + 2
x_pmos = round(center - ((count - 1) * pmos_pitch + pmos_length + 0.68) / 2, 2)
row = []
for index, letter in enumerate("-" + PMOS_ROW + "-"):
    name, net = PMOS_UNITS.get(letter, (None, None))
    if name:
        assert unit(name) == (pmos_width, pmos_length), name
    device = Device("pmos", name, pmos_width, pmos_length, 1, x_pmos + index * pmos_pitch, ROW_P)
    device.column_to(0, RAIL_VDDA[0])
    finger = device.gates[0]
    if name == "MPDIODE":
        x, y = device.gate(below=True)
        channel_b.drop(net, x, y)
        channel_b.drop(net, device.x(1), device.active.bottom)
    elif name:
        channel_b.drop(net, device.x(1), device.active.bottom)
        box(POLY, finger.left, finger.top, finger.right, BAR_P[0])
    else:
        device.column_to(1, RAIL_VDDA[0])
        x, y = device.gate(below=True)
        device.column_to(0, y - 0.08)
        box(METAL1, device.columns[0].left, y - 0.08, x + 0.13, y + 0.08)
    row.append(device)
pmos_row = row
box(POLY, x_pmos - 1.15, BAR_P[0], row[-2].gates[0].right, BAR_P[1])
via(x_pmos - 1.0, sum(BAR_P) / 2, "GatPoly", "Metal1")
channel_b.drop("VBP", x_pmos - 1.0, sum(BAR_P) / 2)
box(PSD, row[0].active.left - 0.18, ROW_P - 0.3, row[-1].active.right + 0.18, row[0].active.top + 0.3)
well_left, well_right = row[0].active.left - 0.6, row[-1].active.right + 0.6
x = well_left + 1.3
while x + 2.3 < well_right:
    ntap(x, RAIL_VDDA[0] + 0.21)
    x += pmos_pitch
nwell(well_left, ROW_P - 0.5, well_right, RAIL_VDDA[0] + 0.21 + 2.1)

# Lay the bias resistor along row 2
width, length = resistor_size(NETLIST)
cell = layout.create_cell("rppd", "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "b": "0"})
resistor = pya.DTrans(1, False, 0.0, 0.0)
ends = shapes_of(cell, METAL1, resistor)
resistor = pya.DTrans(5.0 - ends[0].center().x, ROW_2 + 0.8) * resistor
top.insert(pya.DCellInstArray(cell.cell_index(), resistor))
ends = shapes_of(cell, METAL1, resistor)
channel_a.drop("VBN", ends[0].center().x, ends[0].center().y)
channel_a.drop("IBIAS", ends[-1].center().x, ends[-1].center().y)


# Place row 2, the level shift and floor NMOS, then the switches beside the sink
def row_2(name, x, nets, gate_net, kind="nmos"):
    width, length, fingers = sizes[name]
    device = Device(kind, name, width, length, fingers, x, ROW_2)
    for index, net in enumerate(nets):
        if net:
            channel_a.drop(net, device.x(index), device.active.bottom)
    if gate_net:
        channel_a.drop(gate_net, *device.gate(below=True))
    return device


row_2("MNFLOOR", 47.5, ["VBP_DIODE", "Y"], "IBIAS")
row_2("MNHOLD", 53.0, ["VBP_DIODE", "Y"], "VCAS")
row_2("MNSHIFT", 56.5, ["VCAS", "V1"], "VCAS")

# Gate the replica switch from PDB, which sits at VDDA outside power-down
row_2("MNREFSW", 61.0, ["Y", "NR"], "PDB")
row_2("MNDO", 63.0, ["CP_OUT", "SD"], "GDO")
row_2("MNDD", 65.0, ["DUMP", "SD"], "GDD")
row_2("MNSELOUT", 67.0, ["CP_OUT", "SENSE"], "measb")
row_2("MNSELTEST", 69.0, ["GUARD", "SENSE"], "TM_MEAS")
meas = row_2("MNMEAS", 71.0, ["measb", None], "TM_MEAS")
meas.column_to(1, RAIL_VSS_MID[0])

# Place the bias shunt and the guard of the TEST side beside the select, then the power-down NMOS
# Their drops keep clear of SD's stubs from the mirror row, which would load SD.
row_2("MNPDBIAS", 73.0, [None, "IBIAS"], "PD").column_to(0, RAIL_VSS_MID[0])
row_2("MNSELPAD", 75.0, ["TEST", "GUARD"], "TM_MEAS")
row_2("MNGUARD", 77.0, ["DUMP", "GUARD"], "measb")
row_2("MNMEASPD", 79.0, [None, "measb"], "PD").column_to(0, RAIL_VSS_MID[0])
row_2("MNPDINV", 81.0, ["PDB", None], "PD").column_to(1, RAIL_VSS_MID[0])
row_2("MNPDVBN", 83.0, [None, "VBN"], "PD").column_to(0, RAIL_VSS_MID[0])
row_2("MNPDDUMP", 85.0, [None, "DUMP"], "PD").column_to(0, RAIL_VSS_MID[0])

# Place the power-down PMOS in a well of their own, sources on a VDDA bar
# The well stays under 3 um tall, so that the deck generates no buried layer in it.
x_island = 87.3
island_tap = ntap(x_island, ROW_2 - 0.2)
island = [row_2(name, x, [None, net], gate, "pmos") for name, x, net, gate in
          [("MPPDGUARD", 89.5, "GUARD", "PDB"), ("MPPDINV", 92.0, "PDB", "PD"), ("MPPDSD", 95.5, "SD", "PDB")]]
bar = ROW_2 + max(device.active.height() for device in island) + 0.6
for device in island:
    device.column_to(0, bar + 0.3)
box(METAL1, island_tap.left, island_tap.bottom, island_tap.right, bar + 0.3)
box(METAL1, island_tap.left, bar, island[-1].columns[0].right, bar + 0.3)
jumper(island_tap.center().x, bar + 0.15, sum(RAIL_VDDA_MID) / 2)
box(PSD, island[0].active.left - 0.3, ROW_2 - 0.3, island[-1].active.right + 0.3, bar - 0.3)
island_well = pya.DBox(x_island - 0.24, ROW_2 - 0.44, island[-1].active.right + 0.31,
                       max(ROW_2 - 0.2 + 1.02, bar - 0.29))
assert island_well.height() < 3.0, "power-down well too tall"
box(NWELL, island_well.left, island_well.bottom, island_well.right, island_well.top)


# Place row 3, MPSENSE and MPLEVEL in the W well (ABBA), then the PMOS switches
def row_3(name, x, nets, gate_net, fingers=None):
    width, length, total = sizes[name]
    fingers = fingers or total
    kind = "nmos" if name.startswith("MN") else "pmos"
    device = Device(kind, name, width / total, length, fingers, x, ROW_3)
    for index, net in enumerate(nets):
        if net:
            channel_b.drop(net, device.x(index), device.active.top)
    if gate_net:
        channel_b.drop(gate_net, *device.gate(below=False))
    return device


sense_pitch = 6.5
wells = []
x_sense = 25.0
for index, name in enumerate(["MPSENSE", "MPLEVEL", "MPLEVEL", "MPSENSE"]):
    drain = "V1" if name == "MPLEVEL" else None
    gate = "V1" if name == "MPLEVEL" else "SENSE"
    device = row_3(name, x_sense + index * sense_pitch, ["W", drain, "W", drain, "W"], gate, fingers=4)
    if not drain:
        device.column_to(1, RAIL_VSS_MID[1])
        device.column_to(3, RAIL_VSS_MID[1])
    wells.append(device)
for x in (wells[0].active.left - 2.0, wells[-1].active.right + 1.0):
    metal = ntap(x, ROW_3 + 2.1)
    channel_b.drop("W", metal.center().x, metal.top)
sense_well = nwell(wells[0].active.left - 3.3, ROW_3 - 0.5, wells[-1].active.right + 3.3, wells[0].active.top + 0.5)
box(PSD, wells[0].active.left - 0.18, ROW_3 - 0.3, wells[-1].active.right + 0.18, wells[0].active.top + 0.3)

# Gate the replica switch on from VSS, over the VDDA rail
refsw = row_3("MPREFSW", 66.0, ["Y", "PR"], None)
x, y = refsw.gate(below=True)
jumper(x, y, sum(RAIL_VSS_MID) / 2)
switches = [row_3("MPUO", 60.0, ["SU", "CP_OUT"], "GUO"), row_3("MPUD", 62.0, ["SU", "DUMP"], "GUD")]
meas = row_3("MPMEAS", 64.0, [None, "measmid"], "TM_MEAS")
meas.column_to(0, RAIL_VDDA_MID[1])
switches += [meas, refsw, row_3("MPMEASPD", 68.0, ["measmid", "measb"], "PD")]
vbp_pull = row_3("MPPDVBP", 70.5, [None, "VBP_DIODE"], "PDB")
vbp_pull.column_to(0, RAIL_VDDA_MID[1])
switches.append(vbp_pull)
well_left, well_right = switches[0].active.left - 1.4, switches[-1].active.right + 1.0
box(PSD, well_left + 0.3, ROW_3 - 0.3, well_right - 0.3, switches[1].active.top + 0.3)
x = well_left + 1.3
while x + 2.3 < well_right:
    ntap(x, RAIL_VDDA_MID[0] + 0.11)
    x += 3.0
switch_well = nwell(well_left, RAIL_VDDA_MID[0] + 0.11 - 1.3, well_right, switches[1].active.top + 0.5)

# Pull SU to VSS beside the switch well, the source over the VDDA rail
pull = row_3("MNPDSU", 74.0, [None, "SU"], "PD")
pull.column_to(0, ROW_3 - 0.45)
via(pull.x(0), ROW_3 - 0.37)
via(pull.x(0), sum(RAIL_VSS_MID) / 2)
box(METAL2, pull.x(0) - 0.1, sum(RAIL_VSS_MID) / 2, pull.x(0) + 0.1, ROW_3 - 0.37)

# Join the channels
for index, net in enumerate(["V1", "Y", "VCAS", "VBP_DIODE", "SENSE", "CP_OUT", "DUMP", "measb", "TM_MEAS"]):
    link(net, 52.2 + 0.6 * index)
link("PDB", 72.0)
link("PD", 73.0)

channel_a.check()
channel_b.check()
channel_a.draw()
channel_b.draw()

# Draw the rails and join them at the sides
right = max(nmos_right, pmos_row[-1].active.right) + 1.0
box(METAL1, 0, RAIL_VSS[0], right, RAIL_VSS[1])
box(METAL1, 0, RAIL_VSS_MID[0], right, RAIL_VSS_MID[1])
box(METAL1, 0, RAIL_VSS[0], 1.0, RAIL_VSS_MID[1])
box(METAL1, switch_well.left, RAIL_VDDA_MID[0], right, RAIL_VDDA_MID[1])
box(METAL1, pmos_row[0].active.left - 1.5, RAIL_VDDA[0], right, RAIL_VDDA[1])
box(METAL1, right - 1.0, RAIL_VDDA_MID[0], right, RAIL_VDDA[1])

# Tap the substrate along both VSS rails, clear of the wells
wells_x = [(well.left, well.right) for well in (sense_well, switch_well, island_well)]
x = 1.5
while x + 0.78 < right - 0.3:
    pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, pya.DTrans(x, RAIL_VSS[0] + 0.11))
    if all(x + 0.78 < left - 1.5 or x > right_edge + 1.5 for left, right_edge in wells_x):
        pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, pya.DTrans(x, RAIL_VSS_MID[0] + 0.11))
    x += 5.0

# Label the ports and the inner nets on their tracks, which probes need
for channel in (channel_a, channel_b):
    for net, xs in channel.reach.items():
        if xs and not (channel is channel_b and channel_a.reach.get(net)):
            label(net, min(xs), channel.y[net])
label("VSS", 0.5, sum(RAIL_VSS) / 2, METAL1_TEXT, METAL1_PIN, (1.0, 1.0))
label("VDDA", right - 0.5, sum(RAIL_VDDA) / 2, METAL1_TEXT, METAL1_PIN, (1.0, 1.2))

# Check every device against the schematic
for name, (width, length, fingers) in sizes.items():
    drawn = placed.get(name)
    assert drawn and abs(drawn[0] - width) < 1e-6 and drawn[1] == length and drawn[2] == fingers, \
        f"{name}: schematic {width}/{length} ng={fingers}, drawn {drawn}"

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
area = top.dbbox()
print(f"pump: {len(sizes)} devices in {sum(drawn[2] for drawn in placed.values())} fingers, "
      f"{area.width():.2f} x {area.height():.2f} um, wrote {OUTPUT}")
