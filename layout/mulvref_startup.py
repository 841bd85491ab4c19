import devices

# SIZES
KICK = dict(width=0.42, length=20)
M32 = dict(width=1.68, length=4)
M32B = dict(width=16, length=4, fingers=4)
M39 = dict(width=0.42, length=4)
M37 = dict(width=0.42, length=4)
M34 = dict(width=1.68, length=4)
M33 = dict(width=2, length=0.5)
M33B = dict(width=1, length=0.5)
M33C = dict(width=1, length=4)
M35 = dict(width=2, length=8)
M35B = dict(width=1, length=8)
M36 = dict(width=1, length=0.5)
M36B = dict(width=1, length=0.5)

# SPACING
STRIP = devices.CONTACT // 2 + devices.MET1_ENCLOSURE
GAP = 0.4
KICK_PITCH = 1.25
TRACK_PITCH = 0.9
COPY_TOP = 5.25
SENSE_TOP = 9.05
FOLLOWER_TOP = 14.05
WELL_GAP = 0.78
SUPPLY_TAP_GAP = 0.65
GROUND_COLUMN = -2.5
VSS_GATE_COLUMN = 7.0

block = devices.block("mulvref_startup")
cell = block.cell
metal = devices.metal
wire, diode = block.wire, block.diode
marker = devices.MARKER_ENCLOSURE / 1000


# A single-finger device is symmetric, so either strip serves as its source.
def left(device):
    return device.terminals["source"]


def right(device):
    return device.terminals["drain"]


def row(sizes, x, top):
    """NMOS left to right from x, GAP apart, the tops of their diffusions at top so that the gates line up."""
    placed = []
    for size in sizes:
        placed.append(devices.nfet(cell, x, top - size["width"] / size.get("fingers", 1), **size))
        x = placed[-1].diffusion[2] + GAP
    return placed


def join(first, second):
    """Two facing strips of neighbours on one net, bridged at the shorter one's middle, the tops being level."""
    level = devices.nm(max(first.y, second.y))
    half = devices.VIAS["met1"][2] // 2
    devices.box(cell, "met1", devices.nm(first.x) - STRIP, level - half, devices.nm(second.x) + STRIP, level + half)
    return metal(devices.on_grid((devices.nm(first.x) + devices.nm(second.x)) // 2) / 1000, level / 1000)


def cover(layer, rectangles, margin):
    """One shape over rectangles in um, margin nm beyond them, so that neighbours' layers merge."""
    outline = devices.bound(*(tuple(devices.nm(value) for value in rectangle) for rectangle in rectangles))
    return devices.box(cell, layer, *devices.grow(outline, margin))


def span(sizes):
    """Width of a row of sizes, GAP apart."""
    strip = devices.SOURCE_DRAIN / 1000
    return sum(size.get("fingers", 1) * (size["length"] + strip) + strip for size in sizes) + GAP * (len(sizes) - 1)


# FOLLOWERS
m32, m37, m39, m34 = row((M32, M37, M39, M34), 0, FOLLOWER_TOP)
guard = devices.ptap(cell, GROUND_COLUMN - 0.3, m32.box[3] + marker, m34.diffusion[2] - GROUND_COLUMN + 0.3)

# KICK STACK
# From the top: M30a, M30b, M30c, M31, in one well on vdd.
kick = []
for level in range(4):
    kick.append(devices.pfet(cell, 0, guard.diffusion[3] + WELL_GAP + (3 - level) * KICK_PITCH, **KICK))
m30a, m30b, m30c, m31 = kick
supply_tap = devices.ntap(cell, 0, m30a.diffusion[3] + SUPPLY_TAP_GAP, m30a.diffusion[2])

# SENSE
# M36 and M35 share the sx junction under M32's drain.
sense_left = left(m32).x - span((M36,)) - GAP / 2
m36, m35, m35b, m36b = row((M36, M35, M35B, M36B), round(sense_left, 3), SENSE_TOP)

# KICK COPIES
# M33c sticks out to the left, so that the row ends under the kick stack's right edge.
copies = (M33C, M33, M33B, M32B)
m33c, m33, m33b, m32b = row(copies, round(kick[0].diffusion[2] - span(copies), 3), COPY_TOP)
middle_tap = devices.ptap(cell, GROUND_COLUMN - 0.3, m32b.box[3] + marker, m36b.diffusion[2] - GROUND_COLUMN + 0.3)
bottom_tap = devices.ptap(cell, m33c.diffusion[0], m32b.box[1] - marker - devices.TAP_WIDTH / 1000,
                          m32b.diffusion[2] - m33c.diffusion[0])

# KICK STRING
wire(right(m30a), right(m30b), layer="met2")
wire(left(m30b), left(m30c), layer="met2")
wire(right(m30c), right(m31), layer="met2")
supply = supply_tap.terminals["tap"]
wire(left(m30a), metal(left(m30a).x, supply.y), layer="met2")
for device in (m30b, m30c):
    devices.via(cell, VSS_GATE_COLUMN, device.terminals["gate"].y)
wire(metal(VSS_GATE_COLUMN, guard.terminals["tap"].y), metal(VSS_GATE_COLUMN, m30a.terminals["gate"].y), layer="met2")

# SX
sx = left(m32)
gate = m32.terminals["gate"]
wire(m32.terminals["gate"], m34.terminals["gate"])
wire(gate, (sx.x, gate.y), sx)
wire(left(m31), sx, layer="met2")
wire(sx, join(right(m36), left(m35)), layer="met2")

# SK
copy_gate = m33c.terminals["gate"]
wire(copy_gate, m32b.terminals["gate"])
diode(m32b)
sk = right(m32)
wire(sk, metal(sk.x, copy_gate.y), layer="met2")
junction = join(right(m35b), left(m36b))
wire(junction, metal(junction.x, copy_gate.y), layer="met2")

# VBN
vbn_gate = m35.terminals["gate"]
wire(vbn_gate, m35b.terminals["gate"])
vbn_riser = round((m35.diffusion[2] + m35b.diffusion[0]) / 2, 3)

# PD
pd_gate = m31.terminals["gate"]
pd_left = m36.terminals["gate"]
wire(pd_gate, (pd_left.x, pd_gate.y))
wire(pd_left, metal(pd_left.x, pd_gate.y), layer="met2")
pd_right = m36b.terminals["gate"]
wire(pd_right, metal(pd_right.x, pd_gate.y), layer="met2")

# CHANNEL
# Tracks on met1 between the followers and the sense row, risers on met2.
set_track = vbn_gate.y + TRACK_PITCH
bias_track = set_track + TRACK_PITCH
regulated_track = bias_track + TRACK_PITCH
west = left(m33c).x
east = round(kick[0].diffusion[2] + 0.05, 3)  # clear of the sense and follower rows

wire(metal(vbn_riser, vbn_gate.y), metal(vbn_riser, bias_track), layer="met2")
wire((vbn_riser, bias_track), metal(west, bias_track))
vset = left(m37)
wire(vset, metal(vset.x, set_track), layer="met2")
wire((vset.x, set_track), metal(west, set_track))
wire(metal(west, set_track), left(m33c), layer="met2")
vreg = right(m37)
wire(vreg, metal(vreg.x, regulated_track), layer="met2")
wire((vreg.x, regulated_track), metal(east, regulated_track))
vbw = left(m39)
wire(vbw, metal(vbw.x, bias_track), layer="met2")
wire((vbw.x, bias_track), metal(east, bias_track))

# VDD
# The drains of M39 and M34 meet between them, as far as the row allows from M34's vref strip.
drain = join(right(m39), left(m34))
wire(drain, metal(drain.x, supply.y), layer="met2")

# VSS
for strip, tap in ((left(m36), middle_tap), (right(m35), middle_tap), (left(m35b), middle_tap),
                   (right(m36b), middle_tap), (right(m33c), bottom_tap), (right(m33), bottom_tap),
                   (left(m33b), bottom_tap), (m32b.terminals["source"], bottom_tap)):
    wire(strip, (strip.x, tap.terminals["tap"].y))
for tap in (guard, middle_tap, bottom_tap):
    devices.via(cell, GROUND_COLUMN, tap.terminals["tap"].y)
wire(metal(GROUND_COLUMN, guard.terminals["tap"].y), metal(GROUND_COLUMN, bottom_tap.terminals["tap"].y),
     layer="met2")

# WELL, IMPLANTS AND MARKER
cover("nwell", [device.diffusion for device in kick] + [supply_tap.diffusion], devices.WELL_ENCLOSURE)
for group in ((m32, m37, m39, m34), (m36, m35, m35b, m36b), (m33c, m33, m33b, m32b)):
    diffusions = [device.diffusion for device in group]
    cover("nsdm", diffusions, devices.IMPLANT_ENCLOSURE)
    cover("hvntm", diffusions, devices.HVNTM_ENCLOSURE)
everything = cell.bounding_box()
cover("hvi", [(everything[0][0], everything[0][1], everything[1][0], everything[1][1])], 0)

# PORTS
# Each port leaves on a met2 stub that ends at the block's edge.
edges = cell.bounding_box()
ports = {
    "vdd": (supply, "north"),
    "vss": (bottom_tap.terminals["tap"], "south"),
    "ng": (left(m33), "south"),
    "nb": (right(m33b), "south"),
    "vset": (metal(west, set_track), "west"),
    "vbn": (metal(west, bias_track), "west"),
    "pd": (metal(pd_left.x, pd_gate.y, "met2"), "west"),
    "vreg": (metal(east, regulated_track), "east"),
    "vbw": (metal(east, bias_track), "east"),
    "vref": (right(m34), "east"),
}
devices.edge_ports(cell, ports, edges)

devices.save(block)
