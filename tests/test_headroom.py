import csv
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

FOLDER = Path(__file__).resolve().parents[1] / "benches" / "gmid"
sys.path.insert(0, str(FOLDER))
spec = importlib.util.spec_from_file_location("gmid_headroom", FOLDER / "headroom.py")
headroom = importlib.util.module_from_spec(spec)
spec.loader.exec_module(headroom)

SLOPE = 1.5
BODY = 0.2
SPECIFIC = 1e-7


# SYNTHETIC WEAK-INVERSION TABLES
def thermal(temp):
    return 8.617e-5 * (temp + 273.15)


def rows(device, threshold):
    # ID = SPECIFIC x W / L x exp((VGS - Vth - BODY VSB) / (n kT/q)), W 10 um as in the tables
    result = []
    for temp in (-40.0, 27.0, 125.0):
        for length in (0.5, 1.0, 2.0, 4.0, 20.0):
            for vsb in (0.0, 0.5):
                for vgs in np.linspace(0.0, 2.5, 501):
                    shift = BODY * vsb if device == headroom.NMOS else 0.0
                    current = SPECIFIC * 10 / length * math.exp((vgs - threshold - shift) / (SLOPE * thermal(temp)))
                    result.append({"process": "tt", "temp": temp, "L": length, "vsb": vsb, "vgs": vgs,
                                   "id": current, "gm": 0, "gds": 0, "id_w": current / 10, "gm_id": 0})
    return result


@pytest.fixture
def tables(tmp_path, monkeypatch):
    for device, threshold in ((headroom.NMOS, 0.7), (headroom.PMOS, 1.0)):
        with (tmp_path / f"{device}_tt.csv").open("w", newline="") as handle:
            records = rows(device, threshold)
            writer = csv.DictWriter(handle, fieldnames=list(records[0]))
            writer.writeheader()
            writer.writerows(records)
    monkeypatch.setattr(headroom, "BUILD", tmp_path)
    return headroom.Tables("tt")


def gate(threshold, length, density, temp):
    return threshold + SLOPE * thermal(temp) * math.log(density / (SPECIFIC / length))


# KNOWN ANSWER
def test_weak_inversion_bias_current(tables):
    # VGS7 - VGS8 = n kT/q ln 8 - BODY I R1 = I R1
    expected = SLOPE * thermal(27.0) * math.log(8) / (headroom.R1 * (1 + BODY))
    assert headroom.bias_current(tables, 27.0, "nominal") == pytest.approx(expected, rel=2e-3)


def test_current_goes_as_one_over_r1(tables):
    low = headroom.bias_current(tables, 27.0, "low")
    high = headroom.bias_current(tables, 27.0, "high")
    assert high / low == pytest.approx(headroom.RES_FACTOR["low"] / headroom.RES_FACTOR["high"], rel=3e-3)


def test_nodes(tables):
    figures = headroom.nodes(tables, 27.0, 3.0, "nominal")
    unit = figures["ib"]
    core = headroom.CORE_UNITS * unit
    top = gate(0.7, headroom.M13[1], core / headroom.M13[2], 27.0) + gate(1.0, headroom.M12[1], core / headroom.M12[2], 27.0)
    # With one threshold for every length, M5 and M5r differ by n kT/q ln of their ratio of ID L / W.
    _, length5, width5, units5 = headroom.M5
    _, length5r, width5r, units5r = headroom.M5R
    delta = SLOPE * thermal(27.0) * math.log((units5 * length5 / width5) / (units5r * length5r / width5r))
    assert figures["top"] == pytest.approx(top, abs=2e-3)
    assert figures["vref"] == pytest.approx(top / 2, abs=1e-3)
    assert figures["delta"] == pytest.approx(delta, abs=2e-3)
    assert figures["under_vdd"] == pytest.approx(3.0 - top - delta, abs=3e-3)


def test_delta_grows_with_temperature(tables):
    cold = headroom.nodes(tables, -40.0, 3.0, "nominal")["delta"]
    hot = headroom.nodes(tables, 125.0, 3.0, "nominal")["delta"]
    assert hot / cold == pytest.approx(398.15 / 233.15, rel=5e-3)


# BAD INPUT
def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(headroom, "BUILD", tmp_path)
    with pytest.raises(SystemExit, match="missing"):
        headroom.Tables("tt")


def test_length_not_swept_fails(tables, monkeypatch):
    monkeypatch.setattr(headroom, "M13", (headroom.NMOS, 8.0, 1.3))
    with pytest.raises(SystemExit, match="no sweep"):
        headroom.nodes(tables, 27.0, 3.0, "nominal")


def test_density_off_the_sweep_fails(tables, monkeypatch):
    monkeypatch.setattr(headroom, "M12", (headroom.PMOS, 0.5, 1e12))
    with pytest.raises(SystemExit, match="off the sweep"):
        headroom.nodes(tables, 27.0, 3.0, "nominal")
