import importlib.util
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


r1scan = load("r1scan")
terms = load("mismatch_terms")

IBIAS = """* R1
xr1a nr nr1 vss sky130_fd_pr__res_high_po w=0.69 l=108.4 $ note
xr1b nr1 ns15 vss sky130_fd_pr__res_high_po w=0.69 l=108.4
xdr1 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=27.1
""" + "".join(f"xr1s{k} ns{k} ns{k - 1} vss sky130_fd_pr__res_high_po w=0.69 l=11.1\n" for k in range(15, 0, -1))

CORE = """xm12 mid mid top top sky130_fd_pr__pfet_g5v0d10v5 w=3 l=8 ad=1.5 as=1.5 pd=7 ps=7 $ note
xm13 mid mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.8 l=8 ad=0.9 as=0.9 pd=4.6 ps=4.6
cw_top top vss 15f
"""


# R1 SCAN
def test_r1_scaled():
    scaled = r1scan.scale_r1(IBIAS, 1.15)
    assert scaled.count("l=124.7") == 2
    assert scaled.count("l=12.76") == 15
    assert "l=108.4" not in scaled and "l=11.1\n" not in scaled
    assert "xdr1 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=27.1" in scaled
    assert "$ note" in scaled


def test_r1_part_missing_fails():
    with pytest.raises(ValueError, match="17 R1 parts"):
        r1scan.scale_r1(IBIAS.replace("xr1b", "xr9b"), 1.01)


def test_figure_parsed():
    line = "tempco tt: vref_min_v=1.232, vref_27_v=1.2327, tc_ppm=31.127"
    assert r1scan.parse_figure(line, "tc_ppm") == pytest.approx(31.127)
    assert r1scan.parse_figure(line, "vref_27_v") == pytest.approx(1.2327)


def test_figure_garbled_fails():
    with pytest.raises(ValueError):
        r1scan.parse_figure("tempco tt: tc_ppm=, vref_27_v=nan?", "tc_ppm")


# MISMATCH TERMS
def test_devices_read():
    found = terms.devices(CORE)
    assert found == [("xm12", "sky130_fd_pr__pfet_g5v0d10v5", 3.0, 8.0),
                     ("xm13", "sky130_fd_pr__nfet_g5v0d10v5", 1.8, 8.0)]


def test_offset_in_the_gate_only():
    netlist = terms.offset_netlist(CORE, "xm13", 0.01)
    lines = netlist.splitlines()
    assert "vxm13_offset mid_xm13 mid 0.01" in lines
    device = next(line for line in lines if line.startswith("xm13 "))
    assert device.split()[1:5] == ["mid", "mid_xm13", "vss", "vss"]
    assert next(line for line in lines if line.startswith("xm12 ")).split()[2] == "mid"


def test_offset_unknown_device_fails():
    with pytest.raises(ValueError, match="xm99"):
        terms.offset_netlist(CORE, "xm99")


def test_pelgrom_sigma():
    assert terms.pelgrom_sigma("sky130_fd_pr__nfet_g5v0d10v5", 2.0, 8.0) == pytest.approx(8.2e-3 / 4)
    assert terms.pelgrom_sigma("sky130_fd_pr__pfet_g5v0d10v5", 1.0, 1.0) == pytest.approx(12e-3)
    with pytest.raises(ValueError):
        terms.pelgrom_sigma("sky130_fd_pr__pfet_g5v0d10v5", 0.0, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_budget_ranks_and_sums(order):
    given = [("a", 3e-3), ("b", -4e-3), ("c", 1e-3)][::order]
    ranked, total = terms.budget(given)
    assert [label for label, _ in ranked] == ["b", "a", "c"]
    assert total == pytest.approx(26 ** 0.5 * 1e-3)


def test_vref_garbled_fails():
    assert terms.parse_vref("psrr tt: vref_op_v=1.2327, idd_op_ua=5.68") == pytest.approx(1.2327)
    with pytest.raises(ValueError):
        terms.parse_vref("psrr tt: ngspice error")
