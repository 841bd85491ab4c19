import devices

# SIZES
M11 = dict(width=20, length=8, fingers=2)
M12 = dict(width=4.4, length=0.5)
M13 = dict(width=1.3, length=20)
M14 = dict(width=1, length=14)
M15 = dict(width=1, length=14)
M17 = dict(width=1, length=0.5)
M18 = dict(width=1, length=0.5)

# SPACING
TAP = devices.TAP_WIDTH / 1000
SAME_WELL = 0.64
OTHER_WELL = 2.8
WELL_TO_NMOS = 2.5
NMOS_GAP = 1.6
TOP_BAND = 16.0
TOP_TRACK = 12.0
VREF_TRACK = 14.0

block = devices.block("mulvref_core")
cell = block.cell
metal = devices.metal
wire, diode, well_tap, ground_tap = block.wire, block.diode, block.well_tap, block.ground_tap


def right_of(device, gap):
    return device.diffusion[2] + gap


# BOTTOM BAND
m12 = devices.pfet(cell, 0, 0, **M12)
m12_tap = well_tap(m12)
m13 = devices.nfet(cell, right_of(m12, WELL_TO_NMOS), 0, **M13)
m18 = devices.nfet(cell, right_of(m13, NMOS_GAP), 0, **M18)
m17 = devices.nfet(cell, right_of(m18, NMOS_GAP), 0, **M17)
ground = ground_tap(m13, m17.diffusion[2])

m11 = []
x = right_of(m17, WELL_TO_NMOS)
for unit in range(3):
    m11.append(devices.pfet(cell, x, 0, **M11))
    x = right_of(m11[-1], SAME_WELL)
m11_tap = well_tap(m11[0], m11[-1].diffusion[2])

# TOP BAND
# Dummies sit at both ends of the halving pair; each shares its neighbour's well.
dummy_ground = devices.pfet(cell, 0, TOP_BAND, **M14)
m14 = devices.pfet(cell, right_of(dummy_ground, SAME_WELL), TOP_BAND, **M14)
m15 = devices.pfet(cell, right_of(m14, OTHER_WELL), TOP_BAND, **M15)
dummy_top = devices.pfet(cell, right_of(m15, SAME_WELL), TOP_BAND, **M15)
vref_tap = well_tap(dummy_ground, m14.diffusion[2])
top_tap = well_tap(m15, dummy_top.diffusion[2])

# VSS
for device in (m13, m18, m17):
    source = device.terminals["source"]
    wire(source, (source.x, ground.terminals["tap"].y))
dummy_drain = dummy_ground.terminals["drain"]
diode(dummy_ground)
wire(dummy_ground.terminals["source"], dummy_drain)
diode(m14)
devices.via(cell, dummy_drain.x, dummy_drain.y)
wire(m14.terminals["drain"], (dummy_drain.x, dummy_drain.y), metal(dummy_drain.x, ground.terminals["tap"].y),
     layer="met2")

# VREF
source = m14.terminals["source"]
wire(source, (source.x, vref_tap.terminals["tap"].y))
diode(m15)
drain = m15.terminals["drain"]
wire(drain, metal(drain.x, VREF_TRACK), layer="met2")
corner = vref_tap.diffusion[2] - 1.5
wire((drain.x, VREF_TRACK), (corner, VREF_TRACK), (corner, vref_tap.terminals["tap"].y))

# TOP
for device in (m15, dummy_top):
    source = device.terminals["source"]
    wire(source, (source.x, top_tap.terminals["tap"].y))
diode(dummy_top)
drain = dummy_top.terminals["drain"]
wire(drain, (drain.x, top_tap.terminals["tap"].y))

wire(m11[0].terminals["drain"], m11[-1].terminals["drain"], layer="met2")
middle = m11[1].terminals["drain"]
wire(middle, metal(middle.x, top_tap.terminals["tap"].y), layer="met2")

first = m11[0].terminals["drain"]
source = m12.terminals["source"]
wire(source, (source.x, m12_tap.terminals["tap"].y))
wire(first, metal(first.x, TOP_TRACK), layer="met2")
wire(source, metal(source.x, TOP_TRACK), layer="met2")
drain = m17.terminals["drain"]
wire(drain, metal(drain.x, TOP_TRACK), layer="met2")
wire((source.x, TOP_TRACK), (first.x, TOP_TRACK))

# MID
diode(m12)
diode(m13)
gate, drain = m13.terminals["gate"], m13.terminals["drain"]
level = m12.terminals["drain"].y
wire(m12.terminals["drain"], (gate.x, level), gate)
clamp = m18.terminals["drain"]
wire(clamp, (clamp.x, level), (drain.x, level), metal(drain.x, gate.y), layer="met2")

# PD
low, high = m18.terminals["gate"], m17.terminals["gate"]
level = low.y + 1.2
wire(low, (low.x, level), (high.x, level), high)

# VREG AND VBP
wire(m11[0].terminals["gate"], m11[-1].terminals["gate"])
bus = m11[0].terminals["source"]
wire((m11[0].diffusion[0] + 0.2, bus.y), (m11[-1].diffusion[2] - 0.2, bus.y))
wire((bus.x, bus.y), (bus.x, m11_tap.terminals["tap"].y))

# PORTS
# Each port leaves on a met2 stub that ends at the block's edge.
edges = cell.bounding_box()

# pd crosses the vss riser on met1 and drops to met2 under the top riser.
pd_drop = metal(2.0, level + 0.9)
wire((low.x, level), (low.x, pd_drop.y), pd_drop)
wire(pd_drop, metal(pd_drop.x, 1.2, "met2"), layer="met2")
riser = metal(m12.terminals["source"].x, TOP_TRACK, "met2")
wire(riser, metal(riser.x, 13.5, "met2"), layer="met2")

ports = {
    "vref": (metal(13.9, vref_tap.terminals["tap"].y), "north"),
    "top": (metal(riser.x, 13.5, "met2"), "west"),
    "pd": (metal(pd_drop.x, 1.2, "met2"), "west"),
    "vss": (metal(4.0, ground.terminals["tap"].y), "west"),
    "vreg": (m11_tap.terminals["tap"], "south"),
    "vbp": (metal(83.0, m11[-1].terminals["gate"].y), "east"),
}
devices.edge_ports(cell, ports, edges)

devices.save(block)
