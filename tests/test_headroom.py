import csv
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

FOLDER = Path(__file__).resolve().parents[1] / "benches" / "gmid"
sys.path.insert(0, str(FOLDER))
spec = importlib.util.spec_from_file_location("gmid_headroom", FOLDER / "headroom.py")
headroom = importlib.util.module_from_spec(spec)
spec.loader.exec_module(headroom)


# SYNTHETIC TABLES
def square_law_rows(process, threshold, gain_factor):
    rows = []
    for temp in (-40.0, 27.0, 125.0):
        for vgs in np.linspace(0.0, 2.5, 501):
            current = gain_factor * max(vgs - threshold, 0.0) ** 2 + 1e-15 * (1 + vgs)
            rows.append({"process": process, "temp": temp, "L": 8.0, "vsb": 0.0, "vgs": vgs,
                         "id": current, "gm": 0, "gds": 0, "id_w": current / 10, "gm_id": 0})
    return rows


def write(folder, device, process, threshold, gain_factor):
    path = folder / f"{device}_{process}.csv"
    rows = square_law_rows(process, threshold, gain_factor)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


@pytest.fixture
def tables(tmp_path, monkeypatch):
    monkeypatch.setattr(headroom, "load", lambda device, process: list(
        csv.DictReader((tmp_path / f"{device}_{process}.csv").open())))
    return tmp_path


def expected_vgs(threshold, gain_factor, density, temp):
    scale = ((temp + 273.15) / 300.15) ** headroom.BIAS_EXPONENT
    return threshold + np.sqrt(density * scale * 10 / gain_factor)


# KNOWN ANSWER
def test_sum_and_half(tables):
    write(tables, headroom.NMOS, "tt", 0.70, 2e-5)
    write(tables, headroom.PMOS, "tt", 1.00, 1e-5)
    figures = headroom.estimate("tt", 27.0, 3.3)
    vgs13 = expected_vgs(0.70, 2e-5, headroom.M13[2], 27.0)
    vsg12 = expected_vgs(1.00, 1e-5, headroom.M12[2], 27.0)
    vsg5 = expected_vgs(1.00, 1e-5, headroom.M5[2], 27.0)
    assert figures["top"] == pytest.approx(vgs13 + vsg12, abs=2e-3)
    assert figures["vref"] == pytest.approx((vgs13 + vsg12) / 2, abs=1e-3)
    assert figures["vreg"] == pytest.approx((vgs13 + vsg12) / 2 + vsg5, abs=2e-3)
    assert figures["under_vdd"] == pytest.approx(3.3 - figures["vreg"], abs=1e-9)


def test_types_not_swapped(tables):
    write(tables, headroom.NMOS, "tt", 0.70, 2e-5)
    write(tables, headroom.PMOS, "tt", 1.00, 1e-5)
    low = headroom.estimate("tt", 27.0, 3.3)
    write(tables, headroom.PMOS, "tt", 1.20, 1e-5)
    high = headroom.estimate("tt", 27.0, 3.3)
    # A PMOS threshold 0.2 V higher lifts top by 0.2 V and vreg by 0.3 V.
    assert high["top"] - low["top"] == pytest.approx(0.2, abs=2e-3)
    assert high["vreg"] - low["vreg"] == pytest.approx(0.3, abs=3e-3)


def test_current_rises_with_temperature(tables):
    write(tables, headroom.NMOS, "tt", 0.70, 2e-5)
    write(tables, headroom.PMOS, "tt", 1.00, 1e-5)
    cold = headroom.estimate("tt", -40.0, 3.3)
    hot = headroom.estimate("tt", 125.0, 3.3)
    assert hot["top"] > cold["top"]


# BAD INPUT
def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(headroom, "BUILD", tmp_path)
    with pytest.raises(SystemExit, match="missing"):
        headroom.load(headroom.NMOS, "tt")


def test_density_off_the_sweep_fails(tables):
    write(tables, headroom.NMOS, "tt", 0.70, 1e-12)
    write(tables, headroom.PMOS, "tt", 1.00, 1e-5)
    with pytest.raises(SystemExit, match="off the sweep"):
        headroom.estimate("tt", 27.0, 3.3)
