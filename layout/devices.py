import functools
import pathlib
from collections import namedtuple
from dataclasses import dataclass

import gdstk

# LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "hvi": (75, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvntm": (125, 20),
}
PIN = 16
METALS = ("li1", "met1", "met2", "met3", "met4")

# RULES
# Lengths in nm and areas in nm2, from the kit's KLayout deck and Magic's full rules.
GRID = 5
CONTACT = 170
LICON_SPACE = 170
MCON_SPACE = 190
DIFF_ENCLOSURE = 60
TAP_ENCLOSURE = 120
POLY_ENCLOSURE = 80
LI_ENCLOSURE = 80
MET1_ENCLOSURE = 30
MET1_END = 60
BUS_GAP = 150
POLY_OVERHANG = 130
SOURCE_DRAIN = 2 * DIFF_ENCLOSURE + CONTACT
TAP_WIDTH = 2 * TAP_ENCLOSURE + CONTACT
IMPLANT_ENCLOSURE = 125
HVNTM_ENCLOSURE = 185
WELL_ENCLOSURE = 330
MARKER_ENCLOSURE = 185
NPC_ENCLOSURE = 100
LI_AREA = 56100
MET1_AREA = 83000
WIRE = 300

# The poly contact keeps 0.19 um from N+ diffusion (licon.14) and 0.235 um from P+ (licon.9 with psdm.5a).
GATE_CONTACT_SPACE = {"nfet": 190, "pfet": 235}

# Cut above each metal: cut layer, cut size, pad below, pad above
VIAS = {
    "li1": ("mcon", 170, 330, 290),
    "met1": ("via", 150, 320, 320),
    "met2": ("via2", 200, 370, 490),
    "met3": ("via3", 200, 490, 490),
}

# MIM
MIM_PLATE = 200
MIM_CUT = 200
MIM_CUT_INSET = 260
MIM_TOP_INSET = 195
MIM_BOTTOM_REACH = 800
MIM_STRAP = 1000
# The top plate lands on its own met3 island 1.2 um clear of the bottom plate (capm.2b) and 1.34 um of capm.
MIM_TOP_REACH = 1700

Terminal = namedtuple("Terminal", "layer x y")


@dataclass
class Device:
    terminals: dict
    box: tuple
    diffusion: tuple = None


# GEOMETRY
def nm(value):
    return round(value * 1000)


def um(value):
    return value / 1000


def on_grid(value):
    return value // GRID * GRID


def grow(rectangle, amount):
    left, bottom, right, top = rectangle
    return (left - amount, bottom - amount, right + amount, top + amount)


def bound(*rectangles):
    return (min(r[0] for r in rectangles), min(r[1] for r in rectangles),
            max(r[2] for r in rectangles), max(r[3] for r in rectangles))


def centre(rectangle):
    return (on_grid((rectangle[0] + rectangle[2]) // 2), on_grid((rectangle[1] + rectangle[3]) // 2))


def stretch(rectangle, area, vertical=True):
    """rectangle lengthened about its centre along one axis until it holds area, on the grid."""
    left, bottom, right, top = rectangle
    across = right - left if vertical else top - bottom
    along = top - bottom if vertical else right - left
    short = max(0, -(-area // across) - along)
    step = -(-short // (2 * GRID)) * GRID
    if vertical:
        return (left, bottom - step, right, top + step)
    return (left - step, bottom, right + step, top)


def box(cell, layer, left, bottom, right, top, datatype=None):
    number, drawing = LAYERS[layer]
    cell.add(gdstk.rectangle((um(left), um(bottom)), (um(right), um(top)), layer=number,
                             datatype=drawing if datatype is None else datatype))
    return (left, bottom, right, top)


def cuts(cell, layer, rectangle, size, space):
    """As many square cuts as fit in rectangle, centred; returns their extent."""
    left, bottom, right, top = rectangle
    pitch = size + space
    columns = (right - left - size) // pitch + 1
    rows = (top - bottom - size) // pitch + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no {layer} cut fits in {um(right - left)} by {um(top - bottom)} um")
    x = left + on_grid((right - left - (columns - 1) * pitch - size) // 2)
    y = bottom + on_grid((top - bottom - (rows - 1) * pitch - size) // 2)
    for column in range(columns):
        for row in range(rows):
            box(cell, layer, x + column * pitch, y + row * pitch, x + column * pitch + size, y + row * pitch + size)
    return (x, y, x + (columns - 1) * pitch + size, y + (rows - 1) * pitch + size)


def terminal(layer, point):
    return Terminal(layer, um(point[0]), um(point[1]))


def to_um(rectangle):
    return tuple(um(value) for value in rectangle)


# VIAS AND WIRES
def via(cell, x, y, bottom="met1", top="met2"):
    """Cuts and pads at (x, y) um from metal bottom up to metal top, either order."""
    low, high = sorted((METALS.index(bottom), METALS.index(top)))
    x, y = nm(x), nm(y)
    for level in range(low, high):
        layer, size, below, above = VIAS[METALS[level]]
        box(cell, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
        box(cell, METALS[level], x - below // 2, y - below // 2, x + below // 2, y + below // 2)
        box(cell, METALS[level + 1], x - above // 2, y - above // 2, x + above // 2, y + above // 2)


def wire(cell, points, layer="met1", width=WIRE / 1000):
    """A wire along x and y through points in um; an end on a Terminal of another metal gets a via stack."""
    half = nm(width) // 2
    path = [(nm(point[-2]), nm(point[-1])) for point in points]
    if any(value % GRID for point in path for value in point):
        raise ValueError(f"wire points off the {GRID} nm grid: {points}")
    for (x0, y0), (x1, y1) in zip(path, path[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire segment from {um(x0), um(y0)} to {um(x1), um(y1)} is not along x or y")
        box(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
    for end in (points[0], points[-1]):
        if isinstance(end, Terminal) and end.layer != layer:
            via(cell, end.x, end.y, end.layer, layer)


def label(cell, text, x, y, layer="met1"):
    """A port named text at (x, y) um on metal already drawn there: text and a small pin shape, pin purpose."""
    number = LAYERS[layer][0]
    x, y = nm(x), nm(y)
    box(cell, layer, x - 70, y - 70, x + 70, y + 70, datatype=PIN)
    cell.add(gdstk.Label(text, (um(x), um(y)), layer=number, texttype=PIN))


def edge_ports(cell, ports, edges):
    """Each port brought out on a met2 stub from its point to one side of edges, the block's bounding box
    as it was before the stubs, and labelled at the stub's end; ports maps a name to (Terminal, side)."""
    (west, south), (east, north) = edges
    inset = WIRE / 2000
    for name, (point, side) in ports.items():
        end = {
            "north": (point.x, north - inset),
            "south": (point.x, south + inset),
            "west": (west + inset, point.y),
            "east": (east - inset, point.y),
        }[side]
        end = Terminal("met2", round(end[0], 3), round(end[1], 3))
        route(cell, point, end, layer="met2")
        label(cell, name, end.x, end.y, "met2")


# MOS
def mos(cell, kind, x, y, width, length, fingers=1):
    """A g5v0d10v5 MOS of total width and length in um, its diffusion's lower left corner at (x, y) um.

    Gates run along y; strips alternate source and drain from the left, source first. Terminals: gate on
    met1 above the diffusion, source on met1 (a bus below the device when fingers > 1), drain on met1
    (a met2 bus when fingers > 1).
    """
    if kind not in GATE_CONTACT_SPACE:
        raise ValueError(f"unknown MOS kind {kind}")
    total, length, x, y = nm(width), nm(length), nm(x), nm(y)
    if total % (fingers * GRID):
        raise ValueError(f"a finger of {width / fingers} um is off the {GRID} nm grid")
    finger = total // fingers
    if not 420 <= finger <= 10000:
        raise ValueError(f"finger width {um(finger)} um is outside 0.42 to 10 um")
    if not 500 <= length <= 20000 or length % GRID:
        raise ValueError(f"length {um(length)} um is outside 0.5 to 20 um or off the grid")

    pitch = length + SOURCE_DRAIN
    top = y + finger
    diffusion = box(cell, "diff", x, y, x + fingers * pitch + SOURCE_DRAIN, top)

    # SOURCE AND DRAIN STRIPS
    strips = []
    for k in range(fingers + 1):
        left = x + k * pitch + DIFF_ENCLOSURE
        licons = cuts(cell, "licon", (left, y + DIFF_ENCLOSURE, left + CONTACT, top - DIFF_ENCLOSURE),
                      CONTACT, LICON_SPACE)
        box(cell, "li1", *stretch((left, licons[1] - LI_ENCLOSURE, left + CONTACT, licons[3] + LI_ENCLOSURE), LI_AREA))
        mcons = cuts(cell, "mcon", licons, CONTACT, MCON_SPACE)
        strips.append(box(cell, "met1", *stretch((left - MET1_ENCLOSURE, mcons[1] - MET1_END,
                                                  left + CONTACT + MET1_ENCLOSURE, mcons[3] + MET1_END), MET1_AREA)))

    # GATES
    row_bottom = top + GATE_CONTACT_SPACE[kind]
    row_top = row_bottom + CONTACT
    first = x + SOURCE_DRAIN
    last = first + (fingers - 1) * pitch + length
    for k in range(fingers):
        left = first + k * pitch
        box(cell, "poly", left, y - POLY_OVERHANG, left + length, row_bottom - POLY_ENCLOSURE)
    poly = box(cell, "poly", first, row_bottom - POLY_ENCLOSURE, last, row_top + POLY_ENCLOSURE)
    licons = cuts(cell, "licon", (first + POLY_ENCLOSURE, row_bottom, last - POLY_ENCLOSURE, row_top),
                  CONTACT, LICON_SPACE)
    box(cell, "npc", *grow(licons, NPC_ENCLOSURE))
    li = box(cell, "li1", *stretch((licons[0] - LI_ENCLOSURE, row_bottom, licons[2] + LI_ENCLOSURE, row_top),
                                   LI_AREA, vertical=False))
    mcons = cuts(cell, "mcon", li, CONTACT, MCON_SPACE)
    gate = box(cell, "met1", *stretch((mcons[0] - MET1_END, row_bottom - MET1_ENCLOSURE,
                                       mcons[2] + MET1_END, row_top + MET1_ENCLOSURE), MET1_AREA, vertical=False))
    metal = [gate, *strips]

    # BUSES
    if fingers == 1:
        source, drain = terminal("met1", centre(strips[0])), terminal("met1", centre(strips[1]))
    else:
        sources, drains = strips[0::2], strips[1::2]
        bus_top = y - BUS_GAP
        bus = box(cell, "met1", sources[0][0], bus_top - WIRE, sources[-1][2], bus_top)
        for strip in sources:
            box(cell, "met1", strip[0], bus_top, strip[2], strip[1])
        pad = VIAS["met1"][2] // 2
        level = drains[0][3] - pad
        points = [centre(strip)[0] for strip in drains]
        for point in points:
            via(cell, um(point), um(level))
        box(cell, "met2", points[0] - pad, level - pad, points[-1] + pad, level + pad)
        source, drain = terminal("met1", centre(bus)), terminal("met2", (centre(drains[len(drains) // 2])[0], level))
        metal.append(bus)

    # IMPLANTS, WELL AND MARKER
    if kind == "nfet":
        box(cell, "nsdm", *grow(diffusion, IMPLANT_ENCLOSURE))
        outer = box(cell, "hvntm", *grow(diffusion, HVNTM_ENCLOSURE))
    else:
        box(cell, "psdm", *grow(diffusion, IMPLANT_ENCLOSURE))
        outer = box(cell, "nwell", *grow(diffusion, WELL_ENCLOSURE))
    marked = box(cell, "hvi", *grow(bound(outer, poly, *metal), MARKER_ENCLOSURE))
    return Device({"gate": terminal("met1", centre(gate)), "source": source, "drain": drain},
                  to_um(marked), to_um(diffusion))


def turned(cell, draw, x, y, *args, **kwargs):
    """A device from draw given a quarter turn clockwise, its diffusion's lower left corner at (x, y) um.

    The gate contact, drawn above the diffusion, ends up east of it; the first strip ends up on top.
    """
    scratch = gdstk.Cell("turned")
    device = draw(scratch, 0, 0, *args, **kwargs)
    shift = (x - device.diffusion[1], y + device.diffusion[2])

    def turn(px, py):
        return (round(py + shift[0], 3), round(shift[1] - px, 3))

    for polygon in scratch.polygons:
        cell.add(gdstk.Polygon([turn(px, py) for px, py in polygon.points], polygon.layer, polygon.datatype))

    def turn_box(rectangle):
        left, bottom, right, top = rectangle
        return (*turn(right, bottom), *turn(left, top))

    terminals = {name: Terminal(point.layer, *turn(point.x, point.y)) for name, point in device.terminals.items()}
    return Device(terminals, turn_box(device.box), turn_box(device.diffusion))


def nfet(cell, x, y, width, length, fingers=1):
    return mos(cell, "nfet", x, y, width, length, fingers)


def pfet(cell, x, y, width, length, fingers=1):
    return mos(cell, "pfet", x, y, width, length, fingers)


# TAPS
def tap(cell, kind, x, y, length, vertical=False):
    """A contacted tap strip of length um, lower left corner at (x, y) um, under the thick-oxide marker.

    An ntap brings its own n-well, which merges with a PMOS well that it overlaps.
    """
    x, y, length = nm(x), nm(y), nm(length)
    if length < TAP_WIDTH:
        raise ValueError(f"a tap is at least {um(TAP_WIDTH)} um long")
    diffusion = box(cell, "tap", x, y, x + (TAP_WIDTH if vertical else length), y + (length if vertical else TAP_WIDTH))
    licons = cuts(cell, "licon", grow(diffusion, -TAP_ENCLOSURE), CONTACT, LICON_SPACE)
    if vertical:
        li = (licons[0], licons[1] - LI_ENCLOSURE, licons[2], licons[3] + LI_ENCLOSURE)
    else:
        li = (licons[0] - LI_ENCLOSURE, licons[1], licons[2] + LI_ENCLOSURE, licons[3])
    li = box(cell, "li1", *stretch(li, LI_AREA, vertical))
    mcons = cuts(cell, "mcon", li, CONTACT, MCON_SPACE)
    end, side = (MET1_ENCLOSURE, MET1_END) if vertical else (MET1_END, MET1_ENCLOSURE)
    metal = box(cell, "met1", *stretch((mcons[0] - end, mcons[1] - side, mcons[2] + end, mcons[3] + side),
                                       MET1_AREA, vertical))
    if kind == "ptap":
        box(cell, "psdm", *grow(diffusion, IMPLANT_ENCLOSURE))
        outer = diffusion
    elif kind == "ntap":
        box(cell, "nsdm", *grow(diffusion, IMPLANT_ENCLOSURE))
        outer = box(cell, "nwell", *grow(diffusion, WELL_ENCLOSURE))
    else:
        raise ValueError(f"unknown tap kind {kind}")
    marked = box(cell, "hvi", *grow(outer, MARKER_ENCLOSURE))
    return Device({"tap": terminal("met1", centre(metal))}, to_um(marked), to_um(diffusion))


def ptap(cell, x, y, length, vertical=False):
    return tap(cell, "ptap", x, y, length, vertical)


def ntap(cell, x, y, length, vertical=False):
    return tap(cell, "ntap", x, y, length, vertical)


# MIM CAPACITOR
def mim(cell, x, y, width, length):
    """A cap_mim_m3_1 with capm of width by length um, lower left corner at (x, y) um.

    Terminals on met2: bottom to the left of the plate, top to the right, on stacks that the device draws.
    """
    x, y, width, length = nm(x), nm(y), nm(width), nm(length)
    if min(width, length) < 1000 or width % GRID or length % GRID:
        raise ValueError("a MIM capacitor is at least 1 um on a side, on the grid")
    capm = box(cell, "capm", x, y, x + width, y + length)
    plate = box(cell, "met3", x - MIM_PLATE - MIM_BOTTOM_REACH, y - MIM_PLATE, x + width + MIM_PLATE, y + length + MIM_PLATE)
    cuts(cell, "via3", grow(capm, -MIM_CUT_INSET), MIM_CUT, MIM_CUT)
    top = box(cell, "met4", *grow(capm, -MIM_TOP_INSET))

    # ACCESS
    middle = on_grid(y + length // 2)
    landing = x + width + MIM_TOP_REACH
    pad = VIAS["met3"][3] // 2
    strap = box(cell, "met4", top[2], middle - MIM_STRAP // 2, landing + pad, middle + MIM_STRAP // 2)
    via(cell, um(landing), um(middle), "met2", "met4")
    bottom = x - MIM_PLATE - MIM_BOTTOM_REACH // 2
    via(cell, um(bottom), um(middle), "met2", "met3")
    marked = bound(plate, strap, grow((landing, middle, landing, middle), pad))
    return Device({"top": terminal("met2", (landing, middle)), "bottom": terminal("met2", (bottom, middle))},
                  to_um(marked))


# BLOCK HELPERS
WELL_TAP_GAP = 0.6


def metal(x, y, layer="met1"):
    return Terminal(layer, round(x, 3), round(y, 3))


def route(cell, *points, layer="met1"):
    """wire() through Terminals and (x, y) points, the points rounded to the 1 nm grid."""
    wire(cell, [point if isinstance(point, Terminal) else (round(point[0], 3), round(point[1], 3))
                for point in points], layer)


def diode(cell, device):
    """Gate joined to drain on met1, above the diffusion."""
    gate, drain = device.terminals["gate"], device.terminals["drain"]
    route(cell, gate, (drain.x, gate.y), drain)


def well_tap(cell, device, right=None):
    """An ntap under a PMOS, close enough that its well merges with the device's."""
    left = device.diffusion[0]
    return ntap(cell, left, device.diffusion[1] - WELL_TAP_GAP - TAP_WIDTH / 1000,
                (right or device.diffusion[2]) - left)


def ground_tap(cell, device, right=None):
    """A ptap under an NMOS, its marker touching the device's."""
    left = device.diffusion[0]
    return ptap(cell, left, device.box[1] - MARKER_ENCLOSURE / 1000 - TAP_WIDTH / 1000,
                (right or device.diffusion[2]) - left)


# BLOCKS
Block = namedtuple("Block", "name library cell wire diode well_tap ground_tap")


def block(name):
    """A library holding one cell, with the wiring helpers bound to that cell."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    return Block(name, library, cell, functools.partial(route, cell), functools.partial(diode, cell),
                 functools.partial(well_tap, cell), functools.partial(ground_tap, cell))


def save(block):
    output = pathlib.Path(__file__).resolve().parents[1] / "build" / "gds" / f"{block.name}.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    block.library.write_gds(output)
    (left, bottom), (right, top) = block.cell.bounding_box()
    print(f"{block.name} {right - left:.2f} x {top - bottom:.2f} um, {(right - left) * (top - bottom):.0f} um2")


# POLY RESISTOR
# A res_high_po contact is one licon of 0.19 by 2.0 um (licon.1c), 0.08 um inside the poly's end.
RES_CUT_WIDTH = 190
RES_CUT_LENGTH = 2000
RES_HEAD = RES_CUT_LENGTH + POLY_ENCLOSURE
RES_SPACE = 480
RES_IMPLANT = 110
RES_NPC = 95
RES_MARKER = 200
RES_MARKER_WIDTH = 1270
RES_WIDTHS = (350, 690, 1410, 2850, 5730)
LAYERS["rpm"] = (86, 20)


def res_high_po(cell, x, y, width, length, segments=1, vertical=True, space=RES_SPACE / 1000):
    """Parallel res_high_po segments of width by length um, the first poly's lower left corner at (x, y) um.

    The length runs between the inner edges of a segment's two contacts, where the poly.res marker ends.
    Segments lie side by side across their length, space um apart, unconnected, under one implant, one
    nitride cut and one rpm marker. Terminals: low and high, lists of one met1 pad per segment, at the end
    nearer (x, y) and at the far end.
    """
    width, length, space = nm(width), nm(length), nm(space)
    if space < RES_SPACE or space % GRID:
        raise ValueError(f"segments {um(space)} um apart are closer than {um(RES_SPACE)} um or off the grid")
    if width not in RES_WIDTHS:
        raise ValueError(f"res_high_po comes in widths of {', '.join(str(um(w)) for w in RES_WIDTHS)} um")
    if length < 500 or length % GRID:
        raise ValueError(f"length {um(length)} um is under 0.5 um or off the grid")

    def place(along, across, along_end, across_end):
        """A box given along and across the segments, in layout coordinates."""
        if vertical:
            return (across, along, across_end, along_end)
        return (along, across, along_end, across_end)

    start, side = (nm(y), nm(x)) if vertical else (nm(x), nm(y))
    end = start + length + 2 * RES_HEAD
    pitch = width + space
    cut = (width - RES_CUT_WIDTH) // 2
    low, high = [], []
    for segment in range(segments):
        left = side + segment * pitch
        box(cell, "poly", *place(start, left, end, left + width))
        box(cell, "poly", *place(start + RES_HEAD, left, end - RES_HEAD, left + width), datatype=13)
        for head, pads in ((start + POLY_ENCLOSURE, low), (end - RES_HEAD, high)):
            licon = box(cell, "licon", *place(head, left + cut, head + RES_CUT_LENGTH, left + cut + RES_CUT_WIDTH))
            box(cell, "li1", *grow(licon, LI_ENCLOSURE))
            mcons = cuts(cell, "mcon", licon, CONTACT, MCON_SPACE)
            if vertical:
                pad = (mcons[0] - MET1_ENCLOSURE, mcons[1] - MET1_END, mcons[2] + MET1_ENCLOSURE, mcons[3] + MET1_END)
            else:
                pad = (mcons[0] - MET1_END, mcons[1] - MET1_ENCLOSURE, mcons[2] + MET1_END, mcons[3] + MET1_ENCLOSURE)
            pads.append(terminal("met1", centre(box(cell, "met1", *pad))))

    # IMPLANT, NITRIDE CUT AND MARKER
    poly = place(start, side, end, side + segments * pitch - space)
    box(cell, "psdm", *grow(poly, RES_IMPLANT))
    box(cell, "npc", *grow(poly, RES_NPC))
    short = max(0, RES_MARKER_WIDTH - (segments * pitch - space + 2 * RES_MARKER))
    widen = -(-short // (2 * GRID)) * GRID
    marker = box(cell, "rpm", *place(start - RES_MARKER, side - RES_MARKER - widen,
                                      end + RES_MARKER, side + segments * pitch - space + RES_MARKER + widen))
    return Device({"low": low, "high": high}, to_um(marker), to_um(poly))



# NET NAMES
TEXT = 5


def name(cell, text, x, y, layer="met1"):
    """A name for an inner net at (x, y) um on metal already drawn there, as text only, so it makes no port."""
    cell.add(gdstk.Label(text, (round(x, 3), round(y, 3)), layer=LAYERS[layer][0], texttype=TEXT))
