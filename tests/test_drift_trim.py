import importlib.util
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
spec = importlib.util.spec_from_file_location("drift_trim", BENCHES / "drift_trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)


# CODES
def test_middle_code_closes_seven():
    assert trim.therm_nets(0) == ["vreg"] * 7 + ["0"] * 8


def test_end_codes():
    assert trim.therm_nets(7) == ["0"] * 15
    assert trim.therm_nets(-8) == ["vreg"] * 15


def test_code_outside_field_fails():
    with pytest.raises(ValueError):
        trim.closed_switches(8)
    with pytest.raises(ValueError):
        trim.closed_switches(-9)


def test_deck_wires_the_code():
    text = trim.deck("header.sp", "netlist.sp", -4)
    assert "xibias vreg 0 vbw vbn vbp " + " ".join(["vreg"] * 11 + ["0"] * 4) + " mulvref_ibias" in text
    assert text.splitlines()[0].startswith("mulvref drift at drift code -4")


# DRIFT
def test_box_drift_known_answer():
    assert trim.box_drift(1.19, 1.21, 1.2) == pytest.approx(0.02 / (1.2 * 165) * 1e6)


def test_box_drift_is_relative_to_vref():
    assert trim.box_drift(2.38, 2.42, 2.4) == pytest.approx(trim.box_drift(1.19, 1.21, 1.2))


def linear_die(best):
    # the slope crosses zero at best, and the drift grows either side of it
    def evaluate(code):
        return (code - best) * 1e-3, 5 + 20 * abs(code - best), True
    return evaluate


@pytest.mark.parametrize("best", [-8, -5, 0, 3, 7])
def test_drift_code_found(best):
    code, tried = trim.find_drift_code(linear_die(best))
    assert code == best
    assert len(tried) <= 8


def test_drift_code_with_slope_of_other_sign():
    def evaluate(code):
        return (2 - code) * 1e-3, 5 + 20 * abs(code - 2), True
    assert trim.find_drift_code(evaluate)[0] == 2


def test_drift_code_between_codes_takes_lower_drift():
    def lower(code):
        return (code - 1.3) * 1e-3, abs(code - 1.3) * 30, True

    def upper(code):
        return (code - 1.7) * 1e-3, abs(code - 1.7) * 30, True
    assert trim.find_drift_code(lower)[0] == 1
    assert trim.find_drift_code(upper)[0] == 2


def test_drift_code_never_leaves_usable_range():
    def evaluate(code):
        return (code + 6) * 1e-3, 5 + 20 * abs(code + 6), code >= -4
    assert trim.find_drift_code(evaluate)[0] >= -4


def test_no_usable_code_fails():
    def evaluate(code):
        return code * 1e-3, 10, False
    with pytest.raises(trim.SimulationError):
        trim.find_drift_code(evaluate)


# PRINTS
def test_prints_read():
    log = "vref_27_v           =  1.2015e+00\nheadroom_v          =  3.5e-01 at=  1.2e+02\n"
    assert trim.read_prints(log, ["vref_27_v", "headroom_v"]) == {"vref_27_v": 1.2015, "headroom_v": 0.35}


def test_print_missing_or_garbled_fails():
    with pytest.raises(trim.SimulationError):
        trim.read_prints("vref_27_v = nan\n", ["vref_27_v"])
    with pytest.raises(trim.SimulationError):
        trim.read_prints("headroom_v = 0.35\n", ["vref_27_v"])
