import devices

# SIZES
M1 = dict(width=20, length=2, fingers=2)
M2 = dict(width=20, length=2, fingers=2)
M3 = dict(width=1, length=20)
M4 = dict(width=4, length=1)
M5 = dict(width=1.2, length=1)
M5R = dict(width=3, length=0.5)
M5S = dict(width=1, length=20)
M6 = dict(width=1, length=20)
CC = dict(width=5, length=5)

# SPACING
TAP = devices.TAP_WIDTH / 1000
SAME_WELL = 0.64
ROW_PITCH = 3.6
RIGHT = 23.0
JOG = 22.0
MIRROR_ROW = 24.0
GROUND_COLUMN = 3.0

block = devices.block("mulvref_prereg")
cell = block.cell
metal = devices.metal
wire, diode, well_tap, ground_tap = block.wire, block.diode, block.well_tap, block.ground_tap


# VBN SINKS
# From the bottom: M6 twice (nb), M5s (vset), M3 three times (ng).
sinks = []
for row, size in enumerate((M6, M6, M5S, M3, M3, M3)):
    sinks.append(devices.nfet(cell, 0, row * ROW_PITCH, **size))
m4 = devices.nfet(cell, RIGHT, 0, **M4)
taps = [ground_tap(sinks[0], m4.diffusion[2])] + [ground_tap(device) for device in sinks[1:]]

# SET POINT AND FOLLOWER
m5 = devices.pfet(cell, RIGHT, 9.0, **M5)
m5_tap = well_tap(m5)
m5r = devices.pfet(cell, RIGHT, 14.0, **M5R)
m5r_tap = well_tap(m5r)
cc = devices.mim(cell, 28.0, 9.0, **CC)

# MIRROR ROW
# M1 sits in the middle of the eight M2 units for a common centroid.
mirror = []
x = 0
for unit in range(9):
    mirror.append(devices.pfet(cell, x, MIRROR_ROW, **(M1 if unit == 4 else M2)))
    x = mirror[-1].diffusion[2] + SAME_WELL
m1 = mirror[4]
m2 = mirror[:4] + mirror[5:]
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
wire(drains[1], (JOG, drains[1].y), (JOG, gate.y + 0.7), (follower.x, gate.y + 0.7))
wire((gate.x, gate.y + 0.7), gate)
wire(metal(follower.x, gate.y + 0.7), follower, layer="met2")
level = m5_tap.box[1] - 0.2
devices.via(cell, follower.x, level)
top = cc.terminals["top"]
wire((follower.x, level), metal(top.x, level))
wire(metal(top.x, level), top, layer="met2")

# VSET
set_point = drains[2]
branch = m5.terminals["gate"].y + 0.7
reference = m5r.terminals["drain"]
wire(set_point, (JOG, set_point.y), metal(JOG, reference.y))
wire((JOG, branch), (m5.terminals["gate"].x, branch), m5.terminals["gate"])
wire(metal(JOG, reference.y), reference, layer="met2")
diode(m5r)

# TOP AND VFB
for device, tap in ((m5r, m5r_tap), (m5, m5_tap)):
    source = device.terminals["source"]
    wire(source, (source.x, tap.terminals["tap"].y))

# NG
for drain in drains[4:]:
    devices.via(cell, drain.x, drain.y)
landing = m1.terminals["drain"]
channel = (sinks[-1].box[3] + supply_tap.box[1]) / 2
wire(drains[3], (drains[3].x, channel), (landing.x, channel), metal(landing.x, MIRROR_ROW + 2.0), layer="met2")
diode(m1)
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
ports = {
    "vdd": supply_tap.terminals["tap"],
    "vss": taps[0].terminals["tap"],
    "vbn": gates[0],
    "top": m5r_tap.terminals["tap"],
    "vset": metal(JOG, branch),
    "ng": m1.terminals["gate"],
    "nb": metal(JOG, gate.y + 0.7),
    "vfb": m5_tap.terminals["tap"],
    "vreg": metal(riser, (shunt.y + bus) / 2, "met2"),
}
for name, point in ports.items():
    devices.label(cell, name, point.x, point.y, point.layer)

devices.save(block)
