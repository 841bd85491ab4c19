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
    assert table["tt"][("vref_corners", "")] == pytest.approx(1.2039)
    assert table["sf_cold_3v0"][("vref_corners", "")] == pytest.approx(1.239)
    assert table["tt"][("startup", "ramp=1e-06")] == pytest.approx(1.2010)
    assert table["tt"][("startup", "ramp=0.001")] == pytest.approx(1.2030)
    assert not any(row in ("vref_sigma", "mismatch_level") for row, _ in table["tt"])


# LARGEST OVER THE CONDITIONS, IN BOTH ORDERS
@pytest.mark.parametrize("first, second", [(0.2, 0.7), (0.7, 0.2)])
def test_largest_over_conditions(tmp_path, first, second):
    text = ("row,where,value,unit,netlist\n"
            f"overshoot_ramp,tt ramp=1e-06,{first},%,schematic\n"
            f"overshoot_ramp,tt ramp=0.001 temp=-40.0 vdd=3.6,{second},%,schematic\n")
    order, table = crossings.read_values(write(tmp_path, text))
    assert table["tt"][("overshoot_ramp", "*")] == pytest.approx(0.7)
    assert table["tt"][("overshoot_ramp", "ramp=1e-06")] == pytest.approx(first)


def test_missing_figure_is_shown(tmp_path):
    order, table = crossings.read_values(write(tmp_path, VALUES))
    text = crossings.render(order, table)
    header, first, second = text.splitlines()
    assert header.startswith("corner (make crossings),vref V,")
    assert first.startswith("tt,1.204,") and second.startswith("sf_cold_3v0,1.239,")
    assert "no value" in second and ",1.201,1.203," in first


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
