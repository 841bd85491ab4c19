import devices

# SIZES
INVERTER = dict(width=1, length=0.5)
DRIVER = dict(width=2, length=0.5)
CLAMP = dict(width=1, length=0.5)
WIDE_CLAMP = dict(width=2, length=0.5)

# SPACING
TAP = devices.TAP_WIDTH / 1000
MARKER = devices.MARKER_ENCLOSURE / 1000
WELL = devices.WELL_ENCLOSURE / 1000
SAME_WELL = 0.64
WELL_TO_NMOS = 1.0
NMOS_GAP = 0.35
TOP = 2.0
PDB_TRACK = TOP + 0.8
PDI_TRACK = TOP + 1.35

block = devices.block("mulvref_pdsw")
cell = block.cell
metal = devices.metal
wire = block.wire


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def right_of(device, gap):
    return device.diffusion[2] + gap


def row(kind, x, size):
    """A device whose diffusion ends at TOP, so that every gate contact of its kind lies on one line."""
    return devices.mos(cell, kind, x, TOP - size["width"], **size)


# PMOS ROW
# M43 sits at the left end, so that ng leads the clamp drains along the bottom edge.
m43 = row("pfet", 0, DRIVER)
m51 = row("pfet", right_of(m43, SAME_WELL), DRIVER)
m41 = row("pfet", right_of(m51, SAME_WELL), INVERTER)
supply_tap = block.well_tap(m43, m41.diffusion[2])
# One well over the row and its tap, since M41 is shorter than its neighbours.
devices.box(cell, "nwell", *(devices.nm(value) for value in (
    m43.diffusion[0] - WELL, supply_tap.diffusion[1] - WELL, m41.diffusion[2] + WELL, TOP + WELL)))

# NMOS ROW
# The clamps run in the order of their nets along the bottom edge, vref's last.
m42 = row("nfet", right_of(m41, WELL_TO_NMOS), INVERTER)
m52 = row("nfet", right_of(m42, NMOS_GAP), INVERTER)
clamps = {}
x = right_of(m52, NMOS_GAP)
for net in ("nb", "vset", "vbw", "vbn", "vbp", "vreg", "vref"):
    clamps[net] = row("nfet", x, WIDE_CLAMP if net == "vreg" else CLAMP)
    x = right_of(clamps[net], NMOS_GAP)
lowest = clamps["vreg"]
# One implant and one marker over the row, so that the gaps between devices leave no slot.
for layer, enclosure in (("nsdm", devices.IMPLANT_ENCLOSURE), ("hvntm", devices.HVNTM_ENCLOSURE)):
    devices.box(cell, layer, *devices.grow(tuple(devices.nm(value) for value in (
        m42.diffusion[0], lowest.diffusion[1], clamps["vref"].diffusion[2], TOP)), enclosure))
ground = devices.ptap(cell, m42.diffusion[0], lowest.box[1] - MARKER - TAP,
                      clamps["vref"].diffusion[2] - m42.diffusion[0])

# VDD
for device in (m43, m51, m41):
    source = device.terminals["source"]
    wire(source, (source.x, supply_tap.terminals["tap"].y))

# VSS
for device in (m42, m52, *clamps.values()):
    source = device.terminals["source"]
    wire(source, (source.x, ground.terminals["tap"].y))

# PD
pd_gate, pd_return = m41.terminals["gate"], m42.terminals["gate"]
wire(pd_gate, (pd_return.x, pd_gate.y), pd_return)
pd_riser = snap((m41.terminals["drain"].x + m42.terminals["drain"].x) / 2)

# PDB
gates = [device.terminals["gate"] for device in (m43, m51, m52)]
wire(gates[0], (gates[0].x, PDB_TRACK), (gates[-1].x, PDB_TRACK), gates[-1])
wire(gates[1], (gates[1].x, PDB_TRACK))
for device in (m41, m42):
    drain = device.terminals["drain"]
    wire(drain, metal(drain.x, PDB_TRACK), layer="met2")

# PDI
for device in (m51, m52):
    drain = device.terminals["drain"]
    wire(drain, metal(drain.x, PDI_TRACK), layer="met2")
first, last = clamps["nb"].terminals["gate"], clamps["vref"].terminals["gate"]
wire((m51.terminals["drain"].x, PDI_TRACK), (first.x, PDI_TRACK), first)
wire(first, last)

# MARKER
# One thick-oxide marker over the whole block, so that the steps between short and tall devices leave no gap.
(left, bottom), (right, top) = cell.bounding_box()
devices.box(cell, "hvi", *(devices.nm(value) for value in (left, bottom, right, top)))
left, bottom, right, top = (round(value, 3) for value in (left, bottom, right, top))

# PORTS
# Every port leaves on met2 at the bottom edge, facing the other blocks, except pd at the top.
edge = bottom + 0.15
ports = {
    "vdd": metal(m51.terminals["source"].x, supply_tap.terminals["tap"].y),
    "ng": m43.terminals["drain"],
    "vss": metal(m42.terminals["source"].x, ground.terminals["tap"].y),
    "pdi": m52.terminals["drain"],
    **{net: device.terminals["drain"] for net, device in clamps.items()},
}
for name, point in ports.items():
    wire(point, metal(point.x, edge, "met2"), layer="met2")
    devices.label(cell, name, point.x, bottom + 0.07, "met2")
wire(metal(pd_riser, pd_gate.y), metal(pd_riser, top - 0.15, "met2"), layer="met2")
devices.label(cell, "pd", pd_riser, top - 0.07, "met2")

devices.save(block)
