import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import sweep  # noqa: E402


def test_figures_are_read_as_printed():
    log = "model: header line\npsrr_error_db = 0.25\nmodel_ugf_hz = 6.1e+06\n"
    assert sweep.read_figures(log) == {"psrr_error_db": 0.25, "model_ugf_hz": 6.1e6}


def test_garbled_figure_fails():
    with pytest.raises(SystemExit):
        sweep.read_figures("psrr_error_db = lots\n")


def test_cells_scale_and_mark_missing():
    assert sweep.cell({"model_ugf_hz": 6.1e6}, "model_ugf_hz", "{:.2f}") == "6.10"
    assert sweep.cell({}, "psrr_error_db", "{:.2f}") == "no value"


def test_corners_follow_the_includes(tmp_path, monkeypatch):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "ss_cold"\n')
    (tmp_path / "config.toml").write_text('include = "limits.toml"\n')
    (tmp_path / "crossings.toml").write_text('include = "config.toml"\n[[corner]]\nname = "sf_cold_3v0"\n')
    monkeypatch.setattr(sweep, "ROOT", tmp_path)
    assert sweep.corners(tmp_path / "crossings.toml") == ["tt", "ss_cold", "sf_cold_3v0"]
