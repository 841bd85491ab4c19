import devices

# SIZES
UNIT = dict(width=16, length=4, fingers=2)
PAIR_DUMMY = dict(width=8, length=4)
MIRROR = dict(width=10, length=8)
M16 = dict(width=1, length=20)
R1 = dict(width=0.69, length=39.5, segments=10, vertical=False)

# SPACING
TAP = devices.TAP_WIDTH / 1000
MARKER = devices.MARKER_ENCLOSURE / 1000
SAME_WELL = 0.64
UNIT_GAP = 0.3
ROW_PITCH = 9.6
PAIR_ROW = 12.1
VBN_TRACK = 10.8
VBW_TRACK = 11.3
VSS_RAIL = 40.2
R1_ROW = 40.3
R1_GAP = 1.5
COLUMN_PITCH = 0.7
TRACK_LIFT = 0.125
DRAIN_VIA = 0.335
JOG = 6.0

block = devices.block("mulvref_ibias")
cell = block.cell
metal = devices.metal
wire, diode, well_tap = block.wire, block.diode, block.well_tap


def flush_tap(first, last):
    """A ground tap under a row, its marker flush with the ends of the devices' markers."""
    return devices.ptap(cell, first.diffusion[0] - MARKER, first.box[1] - MARKER - TAP,
                        last.diffusion[2] - first.diffusion[0] + 2 * MARKER)


def bridge(layer, rectangle, margin=0):
    devices.box(cell, layer, *(devices.nm(value) for value in devices.grow(rectangle, margin)))


# VBP MIRROR
# Each device is two fingers of W 10 um, placed M9n M9 M10 M10 M9 M9n about one centre in one well.
mirror = []
x = 0
for name in ("m9n", "m9", "m10", "m10", "m9", "m9n"):
    mirror.append((name, devices.pfet(cell, x, 0, **MIRROR)))
    x = mirror[-1][1].diffusion[2] + SAME_WELL
halves = {name: [device for kind, device in mirror if kind == name] for name in ("m9", "m10", "m9n")}
mirror = [device for kind, device in mirror]
supply_tap = well_tap(mirror[0], mirror[-1].diffusion[2])

# PAIR ARRAY
# Three rows of six units, with the two M7 units in the middle of the middle row, so that M7 and M8
# share one centroid; a single-finger dummy closes each row at both ends.
rows = []
for row in range(3):
    y = PAIR_ROW + row * ROW_PITCH
    left = devices.nfet(cell, 0, y, **PAIR_DUMMY)
    units = []
    x = left.diffusion[2] + UNIT_GAP
    for column in range(6):
        kind = "m7" if row == 1 and column in (2, 3) else "m8"
        units.append((kind, devices.nfet(cell, x, y, **UNIT)))
        x = units[-1][1].diffusion[2] + UNIT_GAP
    right = devices.nfet(cell, x, y, **PAIR_DUMMY)
    rows.append(dict(dummies=(left, right), units=units, tap=flush_tap(left, right)))
array_right = rows[0]["dummies"][1].diffusion[2]

# IMPLANT AND MARKER BRIDGES
# Units 0.3 um apart leave an nsdm gap under the 0.38 um spacing, so the implant is drawn across it.
# The marker is drawn across the gap between the mirror and the first tap for the same reason.
for row in rows:
    line = [row["dummies"][0]] + [device for kind, device in row["units"]] + [row["dummies"][1]]
    for first, second in zip(line, line[1:]):
        gap = (first.diffusion[2], first.diffusion[1], second.diffusion[0], first.diffusion[3])
        bridge("nsdm", gap, devices.IMPLANT_ENCLOSURE / 1000)
first_tap = rows[0]["tap"].box
bridge("hvi", (first_tap[0], mirror[0].box[3], first_tap[2], first_tap[1]))

# COLUMNS
NR_COLUMN = -1.0
VBP_COLUMN = NR_COLUMN - COLUMN_PITCH
VSS_COLUMN = array_right + 0.8
VBW_COLUMN = VSS_COLUMN + COLUMN_PITCH
VBN_COLUMN = VBW_COLUMN + COLUMN_PITCH
LEFT_EDGE = VBP_COLUMN - 0.5
RIGHT_EDGE = VBN_COLUMN + 0.5

# R1
# From the bottom: a dummy, leg b (nr1 to vss) in four segments, leg a (nr to nr1) in four, a dummy.
r1 = devices.res_high_po(cell, 0, R1_ROW, **R1)
low, high = r1.terminals["low"], r1.terminals["high"]

# M16
m16_left = r1.box[2] + R1_GAP
# The tap of the lower unit lies on the vss rail under R1.
m16a = devices.nfet(cell, m16_left, VSS_RAIL + TAP / 2 + 3 * MARKER, **M16)
m16a_tap = flush_tap(m16a, m16a)
m16b = devices.nfet(cell, m16_left, m16a.box[3] + TAP + 4 * MARKER, **M16)
m16b_tap = flush_tap(m16b, m16b)

# VREG
for device in mirror:
    source = device.terminals["source"]
    wire(source, (source.x, supply_tap.terminals["tap"].y))

# VBP
gates = [device.terminals["gate"] for device in mirror]
wire(metal(VBP_COLUMN, gates[0].y, "met2"), gates[-1])
for device in halves["m10"]:
    diode(device)
for row in rows:
    drains = [device.terminals["drain"] for kind, device in row["units"] if kind == "m8"]
    level = row["units"][0][1].terminals["gate"].y + TRACK_LIFT
    for drain in drains:
        wire(drain, (drain.x, level), layer="met2")
    wire((VBP_COLUMN, level), (drains[-1].x, level), layer="met2")
wire((VBP_COLUMN, gates[0].y), (VBP_COLUMN, level), layer="met2")


# VBW
def rise(drain, level):
    """A met2 riser from the top of a mirror drain strip, over the gate wire to level."""
    foot = metal(drain.x, mirror[0].diffusion[3] - DRAIN_VIA)
    devices.via(cell, foot.x, foot.y)
    wire((foot.x, foot.y), (foot.x, level), layer="met2")
    return foot


for device in halves["m9"]:
    rise(device.terminals["drain"], VBW_TRACK)
wire((halves["m9"][0].terminals["drain"].x, VBW_TRACK), (VBW_COLUMN, VBW_TRACK), layer="met2")
for row in rows:
    gate_line = [device.terminals["gate"] for kind, device in row["units"]]
    wire(gate_line[0], gate_line[-1])
    for kind, device in row["units"]:
        if kind == "m7":
            diode(device)
    jog = metal(row["units"][-1][1].diffusion[0] + JOG, gate_line[-1].y)
    devices.via(cell, jog.x, jog.y)
    wire((jog.x, jog.y), (VBW_COLUMN, jog.y), layer="met2")
wire((VBW_COLUMN, VBW_TRACK), (VBW_COLUMN, jog.y), layer="met2")

# VBN
for device in halves["m9n"]:
    foot = rise(device.terminals["drain"], VBN_TRACK)
    devices.via(cell, foot.x, VBN_TRACK)
wire((halves["m9n"][0].terminals["drain"].x, VBN_TRACK), (VBN_COLUMN, VBN_TRACK))
for device in (m16a, m16b):
    diode(device)
    drain = device.terminals["drain"]
    devices.via(cell, drain.x, drain.y)
    wire((drain.x, drain.y), metal(VBN_COLUMN, drain.y), layer="met2")
wire((VBN_COLUMN, VBN_TRACK), (VBN_COLUMN, m16b.terminals["drain"].y))

# NR
for row in rows:
    level = row["units"][0][1].terminals["source"].y
    for kind, device in row["units"]:
        if kind == "m8":
            source = device.terminals["source"]
            devices.via(cell, source.x, source.y)
    wire(metal(NR_COLUMN, level), (row["units"][-1][1].terminals["source"].x, level), layer="met2")
wire((NR_COLUMN, rows[0]["units"][0][1].terminals["source"].y), (NR_COLUMN, low[8].y), low[8])

# R1 CHAIN
# The links alternate between the two ends; nr1 is the link between segments 4 and 5.
for segment in range(1, 8):
    ends = high if segment % 2 else low
    wire(ends[segment], ends[segment + 1])
wire(low[1], low[0])
devices.name(cell, "nr1", low[4].x, (low[4].y + low[5].y) / 2)

# VSS
for row in rows:
    tap = row["tap"].terminals["tap"]
    for kind, device in row["units"]:
        if kind == "m7":
            source = device.terminals["source"]
            wire(source, (source.x, tap.y))
    for dummy in row["dummies"]:
        diode(dummy)
        for end in ("source", "drain"):
            strip = dummy.terminals[end]
            wire(strip, (strip.x, tap.y))
    wire(tap, (VSS_COLUMN, tap.y))
wire((VSS_COLUMN, rows[0]["tap"].terminals["tap"].y), (VSS_COLUMN, VSS_RAIL))
wire((low[0].x, VSS_RAIL), (VSS_COLUMN, VSS_RAIL))
for pad in (low[0], high[0]):
    wire(pad, (pad.x, VSS_RAIL))
spine = r1.box[2] + R1_GAP / 2
for device, tap in ((m16a, m16a_tap), (m16b, m16b_tap)):
    source = device.terminals["source"]
    wire(source, (source.x, tap.terminals["tap"].y))
    wire(tap.terminals["tap"], (spine, tap.terminals["tap"].y))
wire((spine, VSS_RAIL), (spine, high[9].y), high[9])
wire(low[9], high[9], layer="met2")

# PORTS
ends = {
    "vreg": (supply_tap.terminals["tap"], LEFT_EDGE),
    "vbp": (metal(VBP_COLUMN, gates[0].y, "met2"), LEFT_EDGE),
    "vss": (metal(VSS_COLUMN, VSS_RAIL), RIGHT_EDGE),
    "vbw": (metal(VBW_COLUMN, rows[1]["units"][0][1].terminals["gate"].y, "met2"), RIGHT_EDGE),
    "vbn": (metal(VBN_COLUMN, (VBN_TRACK + rows[0]["tap"].terminals["tap"].y) / 2), RIGHT_EDGE),
}
for name, (point, edge) in ends.items():
    wire(point, metal(edge, point.y, "met2"), layer="met2")
    devices.label(cell, name, edge, point.y, "met2")

devices.save(block)
