import pathlib

import devices

ROOT = pathlib.Path(__file__).resolve().parents[1]


def openings(width, height, holes):
    """Rectangles that tile (0, 0, width, height) less the holes, merged along x within each band."""
    xs = sorted({0.0, width, *(value for hole in holes for value in (hole[0], hole[2]))})
    ys = sorted({0.0, height, *(value for hole in holes for value in (hole[1], hole[3]))})
    pieces = []
    for bottom, top in zip(ys, ys[1:]):
        start = None
        for left, right in zip(xs, xs[1:]):
            covered = any(hole[0] <= left and right <= hole[2] and hole[1] <= bottom and top <= hole[3]
                          for hole in holes)
            if covered:
                if start is not None:
                    pieces.append((start, bottom, left, top))
                    start = None
            elif start is None:
                start = left
        if start is not None:
            pieces.append((start, bottom, width, top))
    return pieces


def rect(values):
    return "RECT " + " ".join(f"{value:.3f}" for value in values) + " ;"


def write(name, width, height, pins, layers):
    """A CLASS BLOCK LEF of cell name at the origin.

    pins maps a name to (direction, use, layer, rectangle in um); layers are the metals drawn in the cell, each
    obstructed over the whole macro except under its own pins.
    """
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} ;", "  ORIGIN 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;"]
    for pin, (direction, use, layer, shape) in pins.items():
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {layer} ;", f"        {rect(shape)}", "    END", f"  END {pin}"]
    lines.append("  OBS")
    for layer in layers:
        holes = [shape for _, _, pin_layer, shape in pins.values() if pin_layer == layer]
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {rect(piece)}" for piece in openings(width, height, holes)]
    lines += ["  END", f"END {name}", "", "END LIBRARY"]

    output = ROOT / "build" / "lef" / f"{name}.lef"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    return output


def drawn_metals(cell):
    numbers = {devices.LAYERS[layer][0]: layer for layer in devices.METALS}
    found = {numbers[polygon.layer] for polygon in cell.get_polygons() if polygon.layer in numbers}
    return [layer for layer in devices.METALS if layer in found]
