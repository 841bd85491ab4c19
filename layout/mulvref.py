import math
import pathlib

import gdstk

import devices
import lef

ROOT = pathlib.Path(__file__).resolve().parents[1]
metal = devices.metal

# PLACEMENT
# From the vdd edge: the pre-regulator at the top left, the start-up and the
# power-down switches under it by the pd pin, and the core (upside down, so its
# M11 row faces up) under the bias, whose vbp mirror sits right over M11.
LEFT_MARGIN = 4.0
BOTTOM_MARGIN = 4.0
LOWER_ROW = 30.0
GAP = 5.0
TRACK = 1.0
PITCH = 0.9
RING_GAP = 2.0

block = devices.block("mulvref")
top = block.cell
library = block.library


class Placed:
    """A block's cell placed with the lower left corner of its bounding box at (x, y), or at its right edge
    when right is given; ports holds each label as a Terminal in macro coordinates."""

    def __init__(self, name, x, y, rotation=0, reflect=False, right=None):
        source = gdstk.read_gds(str(ROOT / "build" / "gds" / f"{name}.gds")).top_level()[0]
        library.add(source)
        self.reference = gdstk.Reference(source, (0, 0), rotation=math.radians(rotation), x_reflection=reflect)
        (left, bottom), (far, _) = self.reference.bounding_box()
        if right is not None:
            x = right - (far - left)
        self.reference.origin = (round(x - left, 3), round(y - bottom, 3))
        top.add(self.reference)
        (self.left, self.bottom), (self.right, self.top) = self.reference.bounding_box()
        self.ports = {}
        numbers = {devices.LAYERS[layer][0]: layer for layer in devices.METALS}
        for label in source.labels:
            x0, y0 = label.origin
            if reflect:
                y0 = -y0
            angle = math.radians(rotation)
            x1 = x0 * math.cos(angle) - y0 * math.sin(angle) + self.reference.origin[0]
            y1 = x0 * math.sin(angle) + y0 * math.cos(angle) + self.reference.origin[1]
            self.ports[label.text] = metal(round(x1, 3), round(y1, 3), numbers[label.layer])

    def __getitem__(self, name):
        return self.ports[name]


# WIRING HELPERS
def run(*points, layer="met3"):
    devices.route(top, *points, layer=layer)


def stack(point, layer):
    """A via stack from a port's metal up to layer, at the port."""
    devices.via(top, point.x, point.y, point.layer, layer)
    return metal(point.x, point.y, layer)


def pin(name, layer, rectangle):
    left, bottom, right, upper = (devices.nm(value) for value in rectangle)
    devices.box(top, layer, left, bottom, right, upper)
    devices.box(top, layer, left, bottom, right, upper, datatype=devices.PIN)
    top.add(gdstk.Label(name, ((rectangle[0] + rectangle[2]) / 2, (rectangle[1] + rectangle[3]) / 2),
                        layer=devices.LAYERS[layer][0], texttype=devices.PIN))
    return rectangle


def ring(left, bottom, right, upper):
    """A vss substrate ring of ptap strips, its inner edge at the given box; returns the strips."""
    width = devices.TAP_WIDTH / 1000
    marker = devices.MARKER_ENCLOSURE / 1000
    outer = (left - marker - width, bottom - marker - width, right + marker + width, upper + marker + width)
    strips = [
        devices.ptap(top, outer[0], outer[1], outer[2] - outer[0]),
        devices.ptap(top, outer[0], outer[3] - width, outer[2] - outer[0]),
        devices.ptap(top, outer[0], outer[1] + width, outer[3] - outer[1] - 2 * width, vertical=True),
        devices.ptap(top, outer[2] - width, outer[1] + width, outer[3] - outer[1] - 2 * width, vertical=True),
    ]
    return strips, outer


# BLOCKS
startup = Placed("mulvref_startup", LEFT_MARGIN, BOTTOM_MARGIN)
pdsw = Placed("mulvref_pdsw", round(startup.right + GAP, 3), BOTTOM_MARGIN, reflect=True)
prereg = Placed("mulvref_prereg", LEFT_MARGIN, BOTTOM_MARGIN + LOWER_ROW)

# Six tracks between the pre-regulator and the ring carry every net that
# crosses from the left half to the core and the bias.
vreg_x, top_x, vset_x, vbn_x, vbw_x, pdi_x = (round(prereg.right + TRACK * (k + 1), 3) for k in range(6))
tap = devices.TAP_WIDTH / 1000 + devices.MARKER_ENCLOSURE / 1000
core = Placed("mulvref_core", round(pdi_x + 0.5 + tap + RING_GAP, 3), BOTTOM_MARGIN, reflect=True)
# The bias is mirrored left to right, so that its vbp mirror sits right over
# the core's three M11 units.
bias = Placed("mulvref_ibias", 0, round(core.top + 2.8, 3), rotation=180, reflect=True, right=core.right)

# VSS RING AROUND THE CORE AND THE BIAS
strips, outer = ring(core.left - RING_GAP, core.bottom - RING_GAP, core.right + RING_GAP, bias.top + RING_GAP)
ring_bottom = strips[0].terminals["tap"].y
ring_west = strips[2].terminals["tap"].x

# TRACKS
# Under the left half, from the edge up: the vss bus, ng and vref, vdd, nb.
vss_bus, low, supply_low, high = 0.6, 1.6, 2.5, 3.4
# Between the start-up and the pre-regulator.
channel = [round(startup.top + PITCH * (k + 1), 3) for k in range(7)]
vdd_y, vset_y, vbn_y, pdi_y, nb_y, ng_y, vss_y = channel
# Over the power-down switches.
supply_high = round(pdsw.top + 1.5, 3)
# Beside the start-up: nb, ng and vss rise to the channel.
nb_x, ng_x, vss_x = (round(startup.right + 2.0 + TRACK * k, 3) for k in range(3))
vdd_x = round(startup.right + 0.4, 3)
vref_x = round(pdsw.right + 2.5, 3)
strap_x = 0.7
# Between the core and the bias, and east of both.
between = round((core.top + bias.bottom) / 2, 3)
east_vreg, east_vbp = round(core.right + 0.7, 3), round(core.right + 1.4, 3)
# The left margin: vset, vbn and pdi from the start-up's west pins.
west = {"vset": 3.5, "vbn": 2.6, "pd": 1.6}


def rise(point, y):
    """A met2 riser from a power-down switch pin to a met3 track."""
    run(point, metal(point.x, y, "met3"), layer="met2")


def jog(point, y):
    """A met4 jog from a pre-regulator pin down to a met3 track."""
    run(point, metal(point.x, y, "met3"), layer="met4")


# VDD
# vdd stays at the left edge and over the start-up's kick stack, away from
# vref, top and mid.
devices.wire(top, [(strap_x, supply_low), (strap_x, prereg["vdd"].y)], layer="met3", width=0.5)
run((strap_x, prereg["vdd"].y), prereg["vdd"])
run((strap_x, vdd_y), (startup["vdd"].x, vdd_y), startup["vdd"])
run((strap_x, supply_low), (vdd_x, supply_low), (vdd_x, supply_high), (pdsw["vdd"].x, supply_high), pdsw["vdd"])

# VSS
run(startup["vss"], metal(startup["vss"].x, vss_bus, "met3"), layer="met2")
run((startup["vss"].x, vss_bus), (67.0, vss_bus), metal(67.0, ring_bottom, "met1"))
run(metal(vss_x, vss_bus, "met3"), metal(vss_x, vss_y, "met3"), layer="met4")
run((prereg["vss"].x, vss_y), (pdsw["vss"].x, vss_y))
jog(prereg["vss"], vss_y)
rise(pdsw["vss"], vss_y)
run(core["vss"], metal(ring_west, core["vss"].y, "met1"), layer="met2")
run(bias["vss"], metal(ring_west, bias["vss"].y, "met1"), layer="met2")

# NG AND NB
run(startup["ng"], metal(startup["ng"].x, low, "met4"), layer="met2")
run((startup["ng"].x, low), (ng_x, low), metal(ng_x, ng_y, "met3"), layer="met4")
run((ng_x, ng_y), metal(prereg["ng"].x, ng_y, "met4"))
jog(prereg["ng"], ng_y)
rise(pdsw["ng"], ng_y)
run(startup["nb"], metal(startup["nb"].x, high, "met4"), layer="met2")
run((startup["nb"].x, high), (nb_x, high), metal(nb_x, nb_y, "met3"), layer="met4")
run((nb_x, nb_y), metal(prereg["nb"].x, nb_y, "met4"), (pdsw["nb"].x, nb_y))
jog(prereg["nb"], nb_y)
rise(pdsw["nb"], nb_y)

# VSET, VBN AND PDI FROM THE START-UP'S WEST SIDE
for name, net, y, x in (("vset", "vset", vset_y, vset_x), ("vbn", "vbn", vbn_y, vbn_x), ("pd", "pdi", pdi_y, pdi_x)):
    point = startup[name]
    run(point, metal(west[name], point.y, "met4"), layer="met2")
    run((west[name], point.y), metal(west[name], y, "met3"), layer="met4")
    run((west[name], y), metal(x, y, "met4"))
    rise(pdsw[net], y)
run((vset_x, vset_y), metal(vset_x, prereg["vset"].y, "met3"), layer="met4")
run((vset_x, prereg["vset"].y), prereg["vset"])
jog(prereg["vbn"], vbn_y)
run((vbn_x, vbn_y), metal(vbn_x, bias["vbn"].y, "met3"), layer="met4")
run((vbn_x, bias["vbn"].y), bias["vbn"])
run((pdi_x, pdi_y), metal(pdi_x, core["pd"].y, "met3"), layer="met4")
run((pdi_x, core["pd"].y), core["pd"])

# VBW
run(startup["vbw"], metal(vbw_x, startup["vbw"].y, "met4"))
rise(pdsw["vbw"], startup["vbw"].y)
run((vbw_x, startup["vbw"].y), metal(vbw_x, bias["vbw"].y, "met3"), layer="met4")
run((vbw_x, bias["vbw"].y), bias["vbw"])

# VREG
run(startup["vreg"], metal(vreg_x, startup["vreg"].y, "met4"))
rise(pdsw["vreg"], startup["vreg"].y)
run((vreg_x, startup["vreg"].y), metal(vreg_x, prereg["vreg"].y, "met3"), layer="met4")
for name in ("vfb", "vreg"):
    run(metal(vreg_x, prereg[name].y, "met4"), prereg[name])
run(metal(vreg_x, between, "met4"), (east_vreg, between), (east_vreg, bias["vreg"].y), bias["vreg"])
run((core["vreg"].x, between), core["vreg"])

# VBP
run(pdsw["vbp"], metal(pdsw["vbp"].x, core["vbp"].y, "met3"), layer="met2")
run((pdsw["vbp"].x, core["vbp"].y), core["vbp"])
run(core["vbp"], metal(east_vbp, core["vbp"].y, "met4"))
run((east_vbp, core["vbp"].y), metal(east_vbp, bias["vbp"].y, "met3"), layer="met4")
run((east_vbp, bias["vbp"].y), bias["vbp"])

# TOP
run(prereg["top"], metal(top_x, prereg["top"].y, "met4"))
run((top_x, prereg["top"].y), metal(top_x, core["top"].y, "met3"), layer="met4")
run((top_x, core["top"].y), core["top"])

# DRIFT GATES
# The middle code holds therm1 to therm7 at vreg and the rest at vss. The two
# sets alternate along the bias's edge, so the vreg gates are reached on met3
# from the vreg track, above the met2 wires that take the vss gates to the ring.
for k in range(1, 8):
    gate = bias[f"therm{k}"]
    run(metal(vreg_x, gate.y, "met4"), gate)
for k in range(8, 16):
    gate = bias[f"therm{k}"]
    run(gate, metal(ring_west, gate.y, "met1"), layer="met2")

# VREF
# vref leaves the core straight down to its pin between two vss wires; the
# start-up and the power-down switches take it over the bottom edge.
run(startup["vref"], metal(vref_x, startup["vref"].y, "met4"))
rise(pdsw["vref"], startup["vref"].y)
run((vref_x, startup["vref"].y), (vref_x, low), metal(core["vref"].x, low, "met3"), layer="met4")
run((core["vref"].x, 0.15), core["vref"])
for side in (-1, 1):
    x = round(core["vref"].x + side * TRACK, 3)
    run((x, 0.15), (x, core.bottom - 0.15))
    devices.via(top, x, ring_bottom, "met1", "met3")

# PINS
pins = {
    "vdd": ("INOUT", "POWER", "met3", pin("vdd", "met3", (0, prereg["vdd"].y - 1, 1.2, prereg["vdd"].y + 1))),
    "vss": ("INOUT", "GROUND", "met3", pin("vss", "met3", (44.0, 0, 46.0, 0.9))),
    "pd": ("INPUT", "SIGNAL", "met2", pin("pd", "met2", (pdsw["pd"].x - 0.3, 0, pdsw["pd"].x + 0.3, 0.6))),
    "vref": ("OUTPUT", "SIGNAL", "met3", pin("vref", "met3", (core["vref"].x - 0.3, 0, core["vref"].x + 0.3, 0.9))),
}
run(pdsw["pd"], (pdsw["pd"].x, 0.3), layer="met2")

devices.save(block)
(left, bottom), (right, upper) = top.bounding_box()
if abs(left) > 1e-6 or abs(bottom) > 1e-6:
    raise SystemExit(f"the macro's lower left corner is at ({left}, {bottom}), not at the origin")
lef.write("mulvref", round(right, 3), round(upper, 3), pins, lef.drawn_metals(top))
