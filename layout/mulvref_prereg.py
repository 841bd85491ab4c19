import devices

# SIZES
M1 = dict(width=20, length=2, fingers=2)
M2 = dict(width=20, length=2, fingers=2)
M3 = dict(width=1, length=20)
M4 = dict(width=4, length=1)
M5 = dict(width=6, length=1)
M5R = dict(width=7, length=0.5)
M5S = dict(width=1, length=20)
M6 = dict(width=1, length=20)
CC = dict(width=6, length=6)
CVBN = dict(width=12, length=12)

# SPACING
TAP = devices.TAP_WIDTH / 1000
SAME_WELL = 0.64
OTHER_WELL = 2.8
ROW_PITCH = 3.6
RIGHT = 23.0
JOG = 22.0
PAIR_ROW = 9.0
NB_TRACK = 5.3
TOP_TRACK = 7.2
SET_TRACK = 17.0
CC_ROW = 19.5
MIRROR_ROW = 34.8
MIRROR_LEFT = -16.5
GROUND_COLUMN = 3.0

block = devices.block("mulvref_prereg")
cell = block.cell
metal = devices.metal
wire, diode, well_tap, ground_tap = block.wire, block.diode, block.well_tap, block.ground_tap


# VBN SINKS
# From the bottom: M6 twice (nb), M5s (vset), M3 six times (ng).
sinks = []
for row, size in enumerate((M6, M6, M5S) + (M3,) * 6):
    sinks.append(devices.nfet(cell, 0, row * ROW_PITCH, **size))
m4 = devices.nfet(cell, RIGHT, 0, **M4)
taps = [ground_tap(sinks[0], m4.diffusion[2])] + [ground_tap(device) for device in sinks[1:]]

# SET POINT PAIR
# M5 sits between the two halves of M5r, so both share one centroid; each keeps its own well.
m5ra = devices.pfet(cell, RIGHT, PAIR_ROW, **M5R)
m5 = devices.pfet(cell, m5ra.diffusion[2] + OTHER_WELL, PAIR_ROW, **M5)
m5rb = devices.pfet(cell, m5.diffusion[2] + OTHER_WELL, PAIR_ROW, **M5R)
m5ra_tap, m5_tap, m5rb_tap = (well_tap(device) for device in (m5ra, m5, m5rb))

# CAPACITORS
cc = devices.mim(cell, RIGHT + 1.0, CC_ROW, **CC)
cvbn = devices.mim(cell, MIRROR_LEFT + 1.0, 0, **CVBN)

# MIRROR ROW
# The two M1 units sit in the middle of the eight M2 units for a common centroid.
mirror = []
x = MIRROR_LEFT
for unit in range(10):
    mirror.append(devices.pfet(cell, x, MIRROR_ROW, **(M1 if unit in (4, 5) else M2)))
    x = mirror[-1].diffusion[2] + SAME_WELL
m1 = mirror[4:6]
m2 = mirror[:4] + mirror[6:]
supply_tap = well_tap(mirror[0], mirror[-1].diffusion[2])

# VSS
for device, tap in zip(sinks, taps):
    source = device.terminals["source"]
    wire(source, (source.x, tap.terminals["tap"].y))
source = m4.terminals["source"]
wire(source, (source.x, taps[0].terminals["tap"].y))
for tap in taps[1:-1]:
    devices.via(cell, GROUND_COLUMN, tap.terminals["tap"].y)
wire(metal(GROUND_COLUMN, taps[0].terminals["tap"].y), metal(GROUND_COLUMN, taps[-1].terminals["tap"].y),
     layer="met2")

# VBN
gates = [device.terminals["gate"] for device in sinks]
for gate in gates[1:-1]:
    devices.via(cell, gate.x, gate.y)
wire(gates[0], gates[-1], layer="met2")

# NB
drains = [device.terminals["drain"] for device in sinks]
wire(drains[0], drains[1], layer="met2")
gate = m4.terminals["gate"]
follower = m5.terminals["drain"]
wire(drains[1], (JOG, drains[1].y), (JOG, NB_TRACK), (follower.x, NB_TRACK))
wire((gate.x, NB_TRACK), gate)
wire(metal(follower.x, NB_TRACK), follower, layer="met2")
wire(follower, (follower.x, cc.terminals["top"].y), cc.terminals["top"], layer="met2")

# VSET
set_point = drains[2]
wire(set_point, (JOG, set_point.y), (JOG, SET_TRACK), (m5rb.terminals["gate"].x, SET_TRACK))
for device in (m5ra, m5, m5rb):
    gate_contact = device.terminals["gate"]
    wire(gate_contact, (gate_contact.x, SET_TRACK))
diode(m5ra)
diode(m5rb)

# TOP AND VFB
for device, tap in ((m5ra, m5ra_tap), (m5, m5_tap), (m5rb, m5rb_tap)):
    source = device.terminals["source"]
    wire(source, (source.x, tap.terminals["tap"].y))
# The track leaves each M5r tap under its source wire, so that no notch is left between the two.
left = metal(m5ra.terminals["source"].x, m5ra_tap.terminals["tap"].y)
right = metal(m5rb.terminals["source"].x, m5rb_tap.terminals["tap"].y)
wire(left, (left.x, TOP_TRACK), (right.x, TOP_TRACK), right)

# VBN CAPACITOR
# The top plate joins the gate of the second M3 unit and the bottom plate the tap of the second M6 unit.
vbn_gate = sinks[4].terminals["gate"]
wire(cvbn.terminals["top"], (cvbn.terminals["top"].x, vbn_gate.y), vbn_gate)
ground = taps[1].terminals["tap"]
wire(cvbn.terminals["bottom"], (cvbn.terminals["bottom"].x, ground.y), ground)

# NG
for drain in drains[4:]:
    devices.via(cell, drain.x, drain.y)
landing = m1[0].terminals["drain"]
channel = (sinks[-1].box[3] + supply_tap.box[1]) / 2
wire(drains[3], (drains[3].x, channel), (landing.x, channel), metal(landing.x, MIRROR_ROW + 2.0), layer="met2")
for device in m1:
    diode(device)
wire(mirror[0].terminals["gate"], mirror[-1].terminals["gate"])

# VDD
for device in mirror:
    source = device.terminals["source"]
    wire(source, (source.x, supply_tap.terminals["tap"].y))

# VREG
bus = MIRROR_ROW + 8.0
for device in m2:
    devices.via(cell, device.terminals["drain"].x, bus)
wire((m2[0].terminals["drain"].x, bus), (m2[-1].terminals["drain"].x, bus), layer="met2")
shunt = m4.terminals["drain"]
riser = cc.terminals["bottom"].x - 0.9
wire(shunt, (riser, shunt.y), (riser, bus), layer="met2")
wire((riser, cc.terminals["bottom"].y), cc.terminals["bottom"], layer="met2")

# PORTS
# Each port leaves on a met2 stub that ends at the block's edge.
edges = cell.bounding_box()

# ng leaves the M3 drains beside their column, which nb holds further down.
ng_exit = metal(drains[3].x + 1.0, drains[3].y, "met2")
wire(metal(drains[3].x, drains[3].y, "met2"), ng_exit, layer="met2")
# vfb passes under the foot of the nb riser.
vfb_tap = m5_tap.terminals["tap"]
vfb_exit = metal(vfb_tap.x, NB_TRACK - 0.9, "met2")
wire(vfb_tap, vfb_exit, layer="met2")

ports = {
    "vdd": (metal(supply_tap.diffusion[0] + 0.3, supply_tap.terminals["tap"].y), "west"),
    "vss": (metal(GROUND_COLUMN, taps[0].terminals["tap"].y, "met2"), "south"),
    "vbn": (metal(gates[0].x, gates[0].y, "met2"), "south"),
    "nb": (metal(drains[0].x, drains[0].y, "met2"), "south"),
    "ng": (ng_exit, "south"),
    "vfb": (vfb_exit, "east"),
    "top": (metal(m5rb_tap.terminals["tap"].x + 0.2, m5rb_tap.terminals["tap"].y), "east"),
    "vset": (metal(m5rb.terminals["gate"].x, SET_TRACK), "east"),
    "vreg": (metal(m2[-1].terminals["drain"].x, bus, "met2"), "east"),
}
devices.edge_ports(cell, ports, edges)

devices.save(block)
