import importlib.util
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
spec = importlib.util.spec_from_file_location("crossings", BENCHES / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

VALUES = """row,where,value,unit,netlist
vref_corners,tt,1.2039,V,schematic
vref_corners,sf_cold_3v0,1.239,V,schematic
startup,tt ramp=1e-06,1.2010,V,schematic
startup,tt ramp=0.001,1.2030,V,schematic
vref_sigma,"tt, sigma of 30 samples",7.1,mV,schematic
mismatch_level,tt sample 3,1204.0,mV,schematic
"""


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


# KNOWN ANSWER
def test_pivot_keeps_corners_and_both_ramps(tmp_path):
    order, table = crossings.read_values(write(tmp_path, VALUES))
    assert order == ["tt", "sf_cold_3v0"]
    assert table["tt"]["vref_corners"] == pytest.approx(1.2039)
    assert table["sf_cold_3v0"]["vref_corners"] == pytest.approx(1.239)
    assert table["tt"]["startup"] == pytest.approx(1.2010)
    assert table["tt"]["startup_slow"] == pytest.approx(1.2030)
    assert "vref_sigma" not in table["tt"] and "mismatch_level" not in table["tt"]


def test_missing_figure_is_shown(tmp_path):
    order, table = crossings.read_values(write(tmp_path, VALUES))
    text = crossings.render(order, table)
    assert "1.204" in text and "no value" in text


# BAD INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        crossings.read_values(tmp_path / "values.csv")


def test_garbled_number_fails(tmp_path):
    with pytest.raises(SystemExit, match="not a number"):
        crossings.read_values(write(tmp_path, "row,where,value,unit,netlist\nvref_corners,tt,1.2x,V,schematic\n"))


def test_wrong_columns_fail(tmp_path):
    with pytest.raises(SystemExit, match="lacks the columns"):
        crossings.read_values(write(tmp_path, "name,corner,figure\nvref,tt,1.2\n"))


def test_empty_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no figures"):
        crossings.read_values(write(tmp_path, "row,where,value,unit,netlist\n"))
