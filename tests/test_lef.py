import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import lef  # noqa: E402


def area(pieces):
    return sum((right - left) * (top - bottom) for left, bottom, right, top in pieces)


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def test_no_pins_gives_the_whole_macro():
    assert lef.openings(10.0, 5.0, []) == [(0.0, 0.0, 10.0, 5.0)]


def test_edge_pins_are_left_open():
    holes = [(0.0, 4.0, 1.0, 6.0), (4.0, 0.0, 6.0, 1.0)]
    pieces = lef.openings(10.0, 10.0, holes)
    assert abs(area(pieces) - (100.0 - 2.0 - 2.0)) < 1e-9
    for piece in pieces:
        assert not any(overlaps(piece, hole) for hole in holes)
    for index, piece in enumerate(pieces):
        assert not any(overlaps(piece, other) for other in pieces[index + 1:])


def test_written_macro_lists_pins_and_obstructions(tmp_path, monkeypatch):
    monkeypatch.setattr(lef, "ROOT", tmp_path)
    pins = {"vref": ("OUTPUT", "SIGNAL", "met3", (4.0, 0.0, 5.0, 1.0))}
    text = lef.write("block", 10.0, 8.0, pins, ["met1", "met3"]).read_text()
    assert "CLASS BLOCK ;" in text
    assert "SIZE 10.000 BY 8.000 ;" in text
    assert "PIN vref" in text and "DIRECTION OUTPUT ;" in text
    obstruction = text[text.index("  OBS"):]
    assert "LAYER met1 ;" in obstruction and "RECT 0.000 0.000 10.000 8.000 ;" in obstruction
    assert "RECT 4.000 0.000 5.000 1.000 ;" not in obstruction
