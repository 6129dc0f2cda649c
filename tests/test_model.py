import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from analysis import model  # noqa: E402


# PARAMETER WRITER

def test_writer_expands_families_and_table(tmp_path):
    values = {"vmid_v": 0.85, "beta": [0.9, 0.91, 0.92, 0.93, 0.94, 0.95, 0.96, 0.97],
              "tune_f_mhz": [[500.0, 600.0], [400.0, 480.0]]}
    path = model.write_parameters(tmp_path / "p.txt", values, note="first line\nsecond line")
    lines = path.read_text().splitlines()
    assert lines[:2] == ["# first line", "# second line"]
    assert "vmid_v 0.85" in lines
    assert "beta_0 0.9" in lines and "beta_7 0.97" in lines
    assert "tune_f_mhz_1_1 480" in lines
    assert len(lines) == 2 + 1 + 8 + 4


def test_writer_round_trip_of_nominal(tmp_path):
    nominal = model.nominal_parameters()
    flat = model.read_parameters(model.write_parameters(tmp_path / "p.txt", nominal))
    assert flat["samp_delay_ps_31"] == pytest.approx(nominal["samp_delay_ps"][31])
    assert flat["tune_f_mhz_2_2"] == pytest.approx(nominal["tune_f_mhz"][2][2])
    assert len(flat) == len(model.flatten(nominal))
    # the committed file is what the generator writes
    assert model.read_parameters(model.NOMINAL) == flat


def test_writer_rejects_short_family_and_bad_value(tmp_path):
    with pytest.raises(model.ModelError, match="needs 8"):
        model.write_parameters(tmp_path / "p.txt", {"beta": [0.9] * 7})
    with pytest.raises(model.ModelError, match="not a number"):
        model.write_parameters(tmp_path / "p.txt", {"vmid_v": "high"})
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "p.txt", {"vmid_v": float("nan")})


def test_reader_rejects_repeated_and_garbled_lines(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("vmid_v 0.85\nvmid_v 0.9\n")
    with pytest.raises(model.ModelError, match="twice"):
        model.read_parameters(path)
    path.write_text("vmid_v 0.85 V\n")
    with pytest.raises(model.ModelError):
        model.read_parameters(path)


def test_band_frequency_interpolates_between_points():
    values = {"vmid_v": 0.85, "tune_points": 3, "tune_v": [0.45, 0.85, 1.25],
              "tune_f_mhz": [[600.0, 800.0, 900.0]]}
    assert model.band_frequency(values, 0) == pytest.approx(800e6)
    assert model.band_frequency(values, 0, 0.65) == pytest.approx(700e6)
    assert model.band_frequency(values, 0, 1.05) == pytest.approx(850e6)


# RESULT PARSER

def test_parser_known_answer():
    text = "# a note\nlock_time_us = 15.6\n\nerror_ps_1 = -250\nbeta = 9.0e-1\n"
    figures = model.parse_figures(text, expected=("lock_time_us", "beta"))
    assert figures == {"lock_time_us": 15.6, "error_ps_1": -250.0, "beta": 0.9}


@pytest.mark.parametrize("text", [
    "lock_time_us = fast\n",
    "lock_time_us 15.6\n",
    "VVP ERROR: something\n",
    "lock_time_us = nan\n",
    "beta = 0.9\nbeta = 0.9\n",
])
def test_parser_garbled_line_fails(text):
    with pytest.raises(model.ModelError):
        model.parse_figures(text)


def test_parser_missing_line_fails():
    with pytest.raises(model.ModelError, match="failures"):
        model.parse_figures("checks = 4\n", expected=("checks", "failures"))


def test_run_without_compiled_model_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no compiled model"):
        model.run_case(tmp_path / "missing.vvp", model.NOMINAL, tmp_path / "run", "cold_start")
