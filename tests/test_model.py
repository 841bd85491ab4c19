import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402
import decks  # noqa: E402
import mulvref_model as model  # noqa: E402


def constant(value):
    return model.Term((value,), (1.0,), 1.0)


def pole_zero(gain, zeros_hz, poles_hz):
    def response(frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        value = gain * np.ones_like(s)
        for zero in zeros_hz:
            value = value * (1 + s / (2 * np.pi * zero))
        for pole in poles_hz:
            value = value / (1 + s / (2 * np.pi * pole))
        return value
    return response


FREQUENCY = np.geomspace(1, 1e7, 141)


# KNOWN ANSWERS
def test_psrr_adds_direct_path_to_the_regulated_one():
    prereg = model.Preregulator(constant(4e-7), constant(1e-7), constant(0.0), constant(99.0), constant(2e5))
    core = model.Core(constant(0.1), constant(1e-4), constant(1e5))
    # y_inj 0.5 uS into 2 kohm closed loop, then 0.1 to vref, plus 1e-4 direct
    assert model.vreg_rejection(prereg, 1e3) == pytest.approx(1e-3, rel=1e-12)
    assert model.psrr(prereg, core, 1e3) == pytest.approx(2e-4, rel=1e-12)
    flipped = model.Core(constant(0.1), constant(-1e-4), constant(1e5))
    assert abs(model.psrr(prereg, flipped, 1e3)) < 1e-12


def test_loop_gain_divides_the_open_impedance():
    prereg = model.Preregulator(constant(1e-6), constant(0.0), constant(0.0),
                                model.fit(FREQUENCY, pole_zero(1000, [], [1e3])(FREQUENCY), 0, 1),
                                constant(1e5))
    # at 10 kHz, T = 1000/(1 + 10j)
    expected = 1e5 / (1 + 1000 / (1 + 10j))
    assert model.closed_impedance(prereg, 1e4) == pytest.approx(expected, rel=1e-6)


def test_fit_recovers_gain_zero_and_poles():
    response = pole_zero(3.0, [1e4], [1e2, 1e6])(FREQUENCY)
    term = model.fit(FREQUENCY, response, 1, 2)
    assert term.dc == pytest.approx(3.0, rel=1e-6)
    assert np.real(term.poles_hz) == pytest.approx([-1e2, -1e6], rel=1e-4)
    assert np.real(term.zeros_hz) == pytest.approx([-1e4], rel=1e-4)
    assert model.fit_error_db(term, FREQUENCY, response) < 1e-4


def test_fit_keeps_the_sign_of_an_inverting_term():
    response = pole_zero(-0.2, [], [5e4])(FREQUENCY)
    assert model.fit(FREQUENCY, response, 0, 1).dc == pytest.approx(-0.2, rel=1e-6)


def test_tian_gives_the_return_ratio_of_a_known_loop():
    # source side -A v_load behind Zs, load Zl, probe in the wire between them
    gain, source, load = 50 - 20j, 3e3 + 100j, 2e4 - 5e3j
    common = 1 + gain + source / load
    voltage_v = 1 / common
    voltage_i = -voltage_v / load
    current_v = source / common
    current_i = 1 - current_v / load
    expected = gain * load / (load + source)
    assert bench.tian(voltage_v, voltage_i, current_v, current_i) == pytest.approx(expected, rel=1e-12)


def test_crossover_of_an_integrator():
    integrator = model.fit(FREQUENCY, pole_zero(1e5, [], [10.0])(FREQUENCY), 0, 1)
    # 1e5 times 10 Hz puts unity near 1 MHz
    assert model.crossover(integrator) == pytest.approx(1e6, rel=1e-3)


def test_crossover_outside_the_band_fails():
    with pytest.raises(ValueError):
        model.crossover(constant(0.5))
    with pytest.raises(ValueError):
        model.crossover(constant(10.0), 1, 1e7)


def test_noise_adds_referred_powers():
    frequency = np.geomspace(0.1, 1e7, 81)
    flat = np.full_like(frequency, 10e-9)
    noise = model.Noise(frequency, flat, flat, np.zeros_like(frequency) + 1e-30, flat,
                        constant(2.0), constant(0.0))
    core = model.Core(constant(0.1), constant(0.0), constant(1.0))
    # sqrt(1 + 4 + 0.01) times 10 nV
    assert model.spectrum(noise, core, 1e3) == pytest.approx(10e-9 * np.sqrt(5.01), rel=1e-9)


def test_integrated_flat_noise():
    rms = model.integrated(lambda frequency: np.full_like(frequency, 10e-9), 10, 1e5)
    assert rms == pytest.approx(10e-9 * np.sqrt(1e5 - 10), rel=1e-9)


def test_integrated_needs_an_ordered_band():
    with pytest.raises(ValueError):
        model.integrated(lambda frequency: frequency, 1e3, 10)


def test_drift_halves_the_sum_of_gate_voltages():
    temperature = np.arange(-40, 126, 5.0)
    nmos = 0.70 + 1.3e-3 * (temperature - 27)
    pmos = 1.70 - 1.5e-3 * (temperature - 27) + 2e-6 * (temperature - 27) ** 2
    drift = model.Drift(model.fit_quadratic(temperature, nmos), model.fit_quadratic(temperature, pmos), 0.5)
    assert drift.nmos[1] == pytest.approx(1.3e-3, rel=1e-9)
    assert drift.pmos[2] == pytest.approx(2e-6, rel=1e-9)
    assert model.vref_drift(drift, 27.0) == pytest.approx(1.2, rel=1e-12)


# WORST PICKS, BOTH ORDERS
def test_box_tc_rising_and_falling():
    temperature = np.array([-40.0, 27.0, 125.0])
    rising = model.box_tc_ppm(temperature, [1.19, 1.20, 1.21])
    falling = model.box_tc_ppm(temperature, [1.21, 1.20, 1.19])
    assert rising == pytest.approx(0.02 / (1.20 * 165) * 1e6)
    assert falling == pytest.approx(rising)


def test_fit_error_is_the_worst_point_wherever_it_lies():
    reference = constant(1.0)
    frequency = np.array([1.0, 10.0, 100.0])
    early = np.array([2.0, 1.0, 1.0])
    late = np.array([1.0, 1.0, 0.5])
    assert model.fit_error_db(reference, frequency, early) == pytest.approx(20 * np.log10(2))
    assert model.fit_error_db(reference, frequency, late) == pytest.approx(20 * np.log10(2))


def test_point_lookup_needs_an_exact_frequency():
    frequency = np.array([1.0, 1e3, 1e4])
    assert bench.at(frequency, np.array([1, 2, 3]), 1e3) == 2
    with pytest.raises(bench.SimulationError):
        bench.at(frequency, np.array([1, 2, 3]), 2e3)


# MISSING OR GARBLED SIMULATION OUTPUT
def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


AC_TABLE = """ frequency v(a) v(a)
 1.0e+00 1.0e+00 -1.0e-03
 1.0e+01 9.0e-01 -1.0e-02
"""


def test_table_reads_complex_columns(tmp_path):
    scale, columns = bench.read_table(write(tmp_path, AC_TABLE), ["v(a)"], True)
    assert scale.tolist() == [1.0, 10.0]
    assert columns["v(a)"][1] == pytest.approx(0.9 - 0.01j)


def test_missing_table_fails(tmp_path):
    with pytest.raises(bench.SimulationError):
        bench.read_table(tmp_path / "absent.txt", ["v(a)"], True)


@pytest.mark.parametrize("text", [
    " frequency v(a) v(a)\n",
    " frequency v(a)\n 1.0 2.0\n 2.0 3.0\n",
    " frequency v(a) v(a)\n 1.0 2.0 x\n 2.0 3.0 4.0\n",
    " frequency v(a) v(a)\n 1.0 2.0 3.0\n 2.0 nan 4.0\n",
    " frequency v(a) v(a)\n 1.0 2.0 3.0\n 2.0 4.0\n",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(bench.SimulationError):
        bench.read_table(write(tmp_path, text), ["v(a)"], True)


def test_missing_print_fails():
    log = "op_vreg = 2.6\nop_vbn = garbled\n"
    assert bench.read_prints(log, ["op_vreg"]) == {"op_vreg": 2.6}
    with pytest.raises(bench.SimulationError):
        bench.read_prints(log, ["op_vbn"])
    with pytest.raises(bench.SimulationError):
        bench.read_prints(log, ["op_top"])


def test_failed_simulation_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = "broken deck\nr1 a 0 1k\nx1 a undefined_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(bench.SimulationError):
        bench.run(deck, "broken", tmp_path)


def test_copy_off_the_operating_point_fails():
    op = {"vref": 1.2, "vreg": 2.6}
    checked = {"h": "vref", "p": "vreg"}
    bench.check_copies({"check_h": 1.2005, "check_p": 2.6}, checked, op)
    with pytest.raises(bench.SimulationError):
        bench.check_copies({"check_h": 1.2, "check_p": 2.5}, checked, op)
    with pytest.raises(bench.SimulationError):
        bench.check_copies({"check_h": 0.0, "check_p": 2.6}, checked, op)


# DECKS
def test_block_deck_holds_vreg_at_its_operating_point():
    op = {name: 1.0 + index / 10 for index, name in enumerate(decks.NETS)}
    text, vectors, noise_nodes, checked = decks.block_deck("header.spice", "cells.spice", op)
    assert f"vhold_h vreg_h 0 dc {op['vreg']:.12g} ac 0" in text
    assert f"vhold_r vreg_r 0 dc {op['vreg']:.12g} ac 1" in text
    assert "xcore_b vreg_b 0 vbpc_b vref_b pdi_b top_b mulvref_core" in text
    assert "xprereg_tv vdd_tv 0 vbn_tv top_tv vset_tv ng_tv nb_tv vregl_tv vreg_tv mulvref_prereg" in text
    assert "xibias_tv vregl_tv 0 vbw_tv vbn_tv vbp_tv " + "vregl_tv " * 7 + "0 " * 8 + "mulvref_ibias" in text
    assert set(noise_nodes) == {"vbp_h", "vbn_h", "vref_c", "vreg_p"}
    assert "i(vhold_h)" in vectors and "v(vref_r)" in vectors
    assert checked["p"] == "vreg" and checked["h"] == "vref" and len(checked) == 14
    assert "print " + " ".join(f"check_{copy}" for copy in checked) in text
