import importlib.util
from pathlib import Path

import numpy as np
import pytest

TABLES = Path(__file__).resolve().parents[1] / "benches" / "gmid" / "tables.py"
spec = importlib.util.spec_from_file_location("gmid_tables", TABLES)
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

VGS = np.linspace(0.0, 2.5, 501)
THERMAL_VOLTAGE = 0.025852


# SYNTHETIC DEVICES
def square_law(vgs, threshold=0.7012, gain_factor=1e-4, early_voltage=20.0):
    overdrive = np.clip(vgs - threshold, 0.0, None)
    current = gain_factor * overdrive**2
    return vgs, current, 2 * gain_factor * overdrive, current / early_voltage


def ekv(vgs, threshold=0.8, slope_factor=1.4):
    # Weak inversion is exponential with gm/ID = 1 / (n UT) below threshold.
    n_ut = slope_factor * THERMAL_VOLTAGE
    x = (vgs - threshold) / (2 * n_ut)
    softplus = np.logaddexp(0.0, x)
    sigmoid = 1.0 / (1.0 + np.exp(-x))
    current = 1e-6 * softplus**2
    gm = current * sigmoid / (n_ut * softplus)
    return vgs, current, gm, current / 50.0


def ekv_gm_id(vgs, threshold=0.8, slope_factor=1.4):
    _, current, gm, _ = ekv(np.array([vgs]), threshold, slope_factor)
    return gm[0] / current[0]


# SQUARE LAW
def test_square_law_point():
    point = tables.at_gm_id(*square_law(VGS), 10.0)
    assert point["vgs"] == pytest.approx(0.7012 + 0.2, abs=1e-3)
    assert point["id"] == pytest.approx(1e-4 * 0.2**2, rel=0.01)
    assert point["va"] == pytest.approx(20.0, rel=1e-6)
    assert point["gain"] == pytest.approx(10.0 * 20.0, rel=0.01)


def test_target_out_of_reach_is_blank():
    point = tables.at_gm_id(*square_law(VGS), 0.5)
    assert np.isnan(point["vgs"]) and np.isnan(point["id"])


# WEAK INVERSION
def test_weak_inversion_plateau():
    n_ut = 1.4 * THERMAL_VOLTAGE
    assert tables.gm_id_top(*ekv(VGS)) == pytest.approx(1.0 / n_ut, rel=0.005)


def test_moderate_inversion_point():
    target = 0.5 / (1.4 * THERMAL_VOLTAGE)
    point = tables.at_gm_id(*ekv(VGS), target)
    assert ekv_gm_id(point["vgs"]) == pytest.approx(target, rel=0.005)


def test_threshold_of_exponential():
    n_ut = 1.4 * THERMAL_VOLTAGE
    leakage = 1e-15
    current = leakage * np.exp(VGS / n_ut)
    length = 2.0
    expected = n_ut * np.log(tables.THRESHOLD_CURRENT * tables.WIDTH / length / leakage)
    assert tables.threshold(VGS, current, length) == pytest.approx(expected, abs=1e-4)


def test_temperature_slope_follows_threshold_shift():
    reference = square_law(VGS, threshold=0.70)
    cold = square_law(VGS, threshold=0.80)
    hot = square_law(VGS, threshold=0.55)
    current, gates = tables.fixed_current_vgs(reference, [cold, reference, hot], 10.0)
    assert current == pytest.approx(1e-4 * 0.2**2, rel=0.01)
    assert gates[2] - gates[0] == pytest.approx(-0.25, abs=1e-4)


# SWEEP ORDER
def test_swapped_sweep_gives_same_point():
    forward = tables.at_gm_id(*square_law(VGS), 10.0)
    backward = tables.at_gm_id(*(column[::-1] for column in square_law(VGS)), 10.0)
    assert backward == pytest.approx(forward)


def test_non_monotonic_sweep_is_refused():
    vgs = VGS.copy()
    vgs[100], vgs[101] = vgs[101], vgs[100]
    with pytest.raises(ValueError):
        tables.at_gm_id(*square_law(vgs), 10.0)
    with pytest.raises(ValueError):
        tables.threshold(np.r_[VGS, VGS[-1]], np.r_[VGS, VGS[-1]], 1.0)


# SWEEP FILES
HEADER = " v-sweep temp l vsb vgs id gm gds\n"


def sweep_text(temp, length):
    rows = [f" {v:e} {temp:e} {length:e} 0 {v:e} {1e-6 * v:e} 1e-6 1e-8\n" for v in (0.0, 0.005, 0.01)]
    return HEADER + "".join(rows)


def test_sweep_file_is_read(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(sweep_text(27, 1) + sweep_text(125, 1))
    sweeps = tables.read_sweeps(path)
    assert list(sweeps) == [(27.0, 1.0, 0.0), (125.0, 1.0, 0.0)]
    assert sweeps[(125.0, 1.0, 0.0)]["id"][1] == pytest.approx(5e-9)


def test_missing_sweep_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.read_sweeps(tmp_path / "absent.dat")


@pytest.mark.parametrize(
    "text",
    [
        "",
        HEADER,
        sweep_text(27, 1).replace("1e-8", "1e-x", 1),
        sweep_text(27, 1).rsplit(" ", 3)[0] + "\n",
        sweep_text(27, 1).replace(" gds", " gd"),
        sweep_text(27, 1).replace("1e-8", "nan", 1),
        sweep_text(27, 1) + sweep_text(27, 1),
        HEADER.join(sweep_text(27, 1).split(HEADER)[1:]),
    ],
    ids=["empty", "header only", "bad number", "short line", "wrong columns", "nan", "repeated", "no header"],
)
def test_garbled_sweep_file_raises(tmp_path, text):
    path = tmp_path / "sweep.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        tables.read_sweeps(path)
