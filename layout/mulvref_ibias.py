import devices

# SIZES
UNIT = dict(width=16, length=4, fingers=2)
PAIR_DUMMY = dict(width=8, length=4)
MIRROR = dict(width=10, length=8)
M16 = dict(width=1, length=20)
R1 = dict(width=0.69, length=27.1, segments=10, vertical=False)
# The segments lie at the pitch of the switches, so that each node and its switch's drain share one line.
SEGMENT = dict(width=0.69, length=11.1, vertical=False, space=0.69)
SWITCH = dict(width=4, length=0.5)

# SPACING
TAP = devices.TAP_WIDTH / 1000
MARKER = devices.MARKER_ENCLOSURE / 1000
SAME_WELL = 0.64
UNIT_GAP = 0.3
ROW_PITCH = 9.6
PAIR_ROW = 12.1
VBN_TRACK = 10.8
VBW_TRACK = 11.3
VSS_RAIL = 40.13
R1_ROW = 40.3
ARRAY_GAP = 0.9
SWITCH_GAP = 0.8
M16_GAP = 0.45
TAP_OFFSET = 0.75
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

# R1
# From the bottom: a dummy, leg b (nr1 to ns15) in four segments, leg a (nr to nr1) in four, a dummy.
r1 = devices.res_high_po(cell, 0, R1_ROW, **R1)
low, high = r1.terminals["low"], r1.terminals["high"]

# DRIFT SEGMENTS
# Two columns right of R1, each followed by its switches: s15 at the bottom up to s8, then s7 at the top
# down to s1. The second column sits half a pitch higher, so that the fifteen gates lie on fifteen lines.
res_marker = devices.RES_MARKER / 1000
first = devices.res_high_po(cell, r1.box[2] + ARRAY_GAP + res_marker, R1_ROW, segments=8, **SEGMENT)
first_switches = first.diffusion[2] + SWITCH_GAP
half_pitch = (SEGMENT["width"] + SEGMENT["space"]) / 2
tap_offset = SWITCH["width"] + TAP_OFFSET
second_left = first_switches + tap_offset + TAP + MARKER + ARRAY_GAP / 2 + res_marker
second = devices.res_high_po(cell, second_left, R1_ROW + half_pitch, segments=7, **SEGMENT)
second_switches = second.diffusion[2] + SWITCH_GAP
sites = {15 - row: (first, row, first_switches) for row in range(8)}
sites.update({row + 1: (second, row, second_switches) for row in range(7)})
upper = {k: array.terminals["high"][row] for k, (array, row, _) in sites.items()}
lower = {k: array.terminals["low"][row] for k, (array, row, _) in sites.items()}

# DRIFT SWITCHES
# Turned so that the gate faces east, the drain on the node's line and the source above it.
drain_offset = devices.SOURCE_DRAIN / 2000
switches = {}
for k, (array, row, column) in sites.items():
    switches[k] = devices.turned(cell, devices.nfet, column, upper[k].y - drain_offset, **SWITCH)
    assert switches[k].terminals["drain"].y == upper[k].y
for column in (range(8, 15), range(1, 7)):
    for k in column:
        below, above = sorted((switches[k], switches[k + 1]), key=lambda device: device.diffusion[1])
        gap = (below.diffusion[0], below.diffusion[3], below.diffusion[2], above.diffusion[1])
        bridge("nsdm", gap, devices.IMPLANT_ENCLOSURE / 1000)

# Each column of switches gets a ground tap on its east side, since the pair's taps lie more than 15 um
# from the upper switches.
switch_taps = []
for column, ends in ((first_switches, (15, 8)), (second_switches, (1, 7))):
    bottom, top = switches[ends[0]].diffusion[1], switches[ends[1]].diffusion[3]
    switch_taps.append(devices.ptap(cell, column + tap_offset, bottom, top - bottom, vertical=True))
# The first column's marker is drawn down to the pair's, which lies closer than the 0.7 um marker spacing.
lowest = devices.bound(switches[15].box, switch_taps[0].box)
bridge("hvi", (lowest[0], rows[2]["dummies"][1].box[3], lowest[2], switch_taps[0].box[1]))

# M16
# Beside the vbp mirror, its tap 0.76 um clear of the mirror's diffusion and its marker joined to the mirror's.
m16_left = mirror[-1].box[2] + M16_GAP
m16a = devices.nfet(cell, m16_left, 0, **M16)
m16a_tap = flush_tap(m16a, m16a)
m16b = devices.nfet(cell, m16_left, m16a.box[3] + TAP + 4 * MARKER, **M16)
m16b_tap = flush_tap(m16b, m16b)
bridge("hvi", (mirror[-1].box[2], supply_tap.box[1], m16a_tap.box[0], mirror[-1].box[3]))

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
riser = m16a.terminals["drain"].x
wire((halves["m9n"][0].terminals["drain"].x, VBN_TRACK), metal(riser, VBN_TRACK, "met2"))
vbn_port = metal(VBN_COLUMN, (VBN_TRACK + rows[0]["tap"].terminals["tap"].y) / 2)
wire((VBN_COLUMN, VBN_TRACK), vbn_port)
for device in (m16a, m16b):
    diode(device)
    drain = device.terminals["drain"]
    devices.via(cell, drain.x, drain.y)
wire((riser, m16a.terminals["drain"].y), (riser, VBN_TRACK), layer="met2")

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
devices.name(cell, "nr1", low[4].x, (low[4].y + low[5].y) / 2)

# DRIFT CHAIN
# Each segment's lower end returns on met2 to the upper end of the next, so every node lies at the east
# end; the foot of R1 runs over the dummy row on met3 and s8 crosses to s7 over the top.
wire(low[1], (low[1].x, low[0].y), (upper[15].x, low[0].y), upper[15], layer="met3")
for k in range(2, 16):
    if k != 8:
        level = (lower[k].y + upper[k - 1].y) / 2
        wire(lower[k], (lower[k].x, level), (upper[k - 1].x, level), upper[k - 1], layer="met2")
over = r1.box[3] - devices.WIRE / 2000
wire(lower[8], (lower[8].x, over), (upper[7].x, over), upper[7], layer="met2")
for k, switch in switches.items():
    wire(upper[k], (switch.diffusion[0] + 0.4, upper[k].y))
    devices.name(cell, f"ns{k}", upper[k].x, upper[k].y)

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
# M16's taps reach the rail up the east side, around the vbn wiring.
east = riser + 0.8
wire((low[0].x, VSS_RAIL), (east, VSS_RAIL))
for pad in (low[0], high[0], lower[1]):
    wire(pad, (pad.x, VSS_RAIL))
spine = r1.box[2] + ARRAY_GAP / 2
wire((spine, VSS_RAIL), (spine, high[9].y), high[9])
wire(low[9], high[9], layer="met2")
for device, tap in ((m16a, m16a_tap), (m16b, m16b_tap)):
    source = device.terminals["source"]
    wire(source, (source.x, tap.terminals["tap"].y))
    wire(tap.terminals["tap"], (east, tap.terminals["tap"].y))
wire((east, m16a_tap.terminals["tap"].y), (east, VSS_RAIL))
for column in (range(8, 16), range(1, 8)):
    sources = [switches[k].terminals["source"] for k in column]
    for source in sources:
        devices.via(cell, source.x, source.y)
    top = max(source.y for source in sources)
    # The foot's via is raised off the rail's centre line to clear the vbp wire of the pair's top row.
    wire(metal(sources[0].x, top, "met2"), metal(sources[0].x, VSS_RAIL + 0.07, "met1"), layer="met2")
for tap in switch_taps:
    wire(tap.terminals["tap"], (tap.terminals["tap"].x, VSS_RAIL))

# DRIFT GATES
# The first column's gates cross the second column on met3 and come down beside its gates.
drop = switches[1].terminals["gate"].x
gate_points = {}
for k, switch in switches.items():
    gate = switch.terminals["gate"]
    if k >= 8:
        wire(gate, (drop, gate.y), layer="met3")
        gate = metal(drop, gate.y, "met3")
    gate_points[f"therm{k}"] = (gate, "east")

# PORTS
edges = cell.bounding_box()
ports = {
    "vreg": (supply_tap.terminals["tap"], "west"),
    "vbp": (metal(VBP_COLUMN, gates[0].y, "met2"), "west"),
    "vss": (metal(VSS_COLUMN, VSS_RAIL), "east"),
    "vbw": (metal(VBW_COLUMN, rows[1]["units"][0][1].terminals["gate"].y, "met2"), "east"),
    "vbn": (vbn_port, "east"),
    **gate_points,
}
devices.edge_ports(cell, ports, edges)

devices.save(block)
