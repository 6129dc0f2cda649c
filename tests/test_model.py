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


# TUNING CURVE

def test_three_points_give_the_parabola():
    # f = 800 + 375 (v - 0.85) - 312.5 (v - 0.85)^2 passes through the three points
    values = {"vmid_v": 0.85, "tune_points": 3, "tune_v": [0.45, 0.85, 1.25],
              "tune_f_mhz": [[600.0, 800.0, 900.0]]}
    assert model.band_frequency(values, 0) == pytest.approx(800e6)
    assert model.band_frequency(values, 0, 0.65) == pytest.approx(712.5e6)
    assert model.band_frequency(values, 0, 1.05) == pytest.approx(862.5e6)
    assert model.band_gain(values, 0, 1.05) == pytest.approx(250e6)
    assert model.band_vctrl(values, 0, 712.5e6) == pytest.approx(0.65)


def test_two_points_give_the_line():
    values = {"vmid_v": 0.85, "tune_points": 2, "tune_v": [0.45, 1.25], "tune_f_mhz": [[600.0, 1000.0]]}
    assert model.band_frequency(values, 0, 0.65) == pytest.approx(700e6)
    assert model.band_gain(values, 0, 0.65) == pytest.approx(500e6)


def test_five_points_give_back_a_cubic():
    def cubic(v):
        return 100 + 900 * v - 200 * v ** 2 + 50 * v ** 3

    points = [0.4, 0.6, 0.85, 1.0, 1.25]
    values = {"vmid_v": 0.85, "tune_points": 5, "tune_v": points, "tune_f_mhz": [[cubic(v) for v in points]]}
    for v in (0.45, 0.7, 0.93, 1.2):
        assert model.band_frequency(values, 0, v) == pytest.approx(cubic(v) * 1e6)
        assert model.band_gain(values, 0, v) == pytest.approx((900 - 400 * v + 150 * v ** 2) * 1e6)


def test_curve_extends_along_its_end_slopes():
    values = {"vmid_v": 0.85, "tune_points": 3, "tune_v": [0.45, 0.85, 1.25],
              "tune_f_mhz": [[600.0, 800.0, 900.0]]}
    # end slopes 625 and 125 MHz/V
    assert model.band_frequency(values, 0, 0.25) == pytest.approx(475e6)
    assert model.band_frequency(values, 0, 1.45) == pytest.approx(925e6)


def test_curve_rejects_falling_points():
    values = {"vmid_v": 0.85, "tune_points": 3, "tune_v": [0.45, 0.45, 1.25],
              "tune_f_mhz": [[600.0, 800.0, 900.0]]}
    with pytest.raises(model.ModelError, match="rise"):
        model.band_frequency(values, 0)


def test_model_and_tools_draw_the_same_curve(tmp_path):
    points = [0.4, 0.6, 0.85, 1.0, 1.25]
    values = model.nominal_parameters()
    values.update(tune_points=5, tune_v=points,
                  tune_f_mhz=[[300 + 700 * v - 150 * v * v + 40 * (band + 1) * v ** 3 for v in points]
                              for band in range(8)])
    compiled = model.build(tmp_path)
    for band, vctrl in ((0, 0.3), (3, 0.7), (7, 1.1), (5, 1.4)):
        figures = model.run_case(compiled, values, tmp_path / f"b{band}", "tuning", {"band": band, "vctrl": vctrl},
                                 expected=("frequency_mhz", "gain_mhz_per_v"))
        assert figures["frequency_mhz"] == pytest.approx(model.band_frequency(values, band, vctrl) / 1e6, rel=1e-6)
        assert figures["gain_mhz_per_v"] == pytest.approx(model.band_gain(values, band, vctrl) / 1e6, rel=1e-6)


# NOMINAL SET

def test_pump_law_through_the_origin():
    assert model.per_volt({0.5: 5.0, 1.0: 10.0}) == pytest.approx(10.0)
    assert model.per_volt({1.0: 9.0, 2.0: 22.0}) == pytest.approx(53.0 / 5.0)


def test_nominal_pump_and_tracking_currents():
    values = model.nominal_parameters()
    # 10.6 uA at 0.85 V on the schematic at tt, tracking an eighth of it
    assert values["icp_up_ua_per_v"] * 0.85 == pytest.approx(10.6, rel=0.01)
    assert values["icp_dn_ua_per_v"] * 0.85 == pytest.approx(10.6, rel=0.01)
    for side in ("up", "dn"):
        assert values[f"icp_{side}_ua_per_v"] / values[f"itrk_{side}_ua_per_v"] == pytest.approx(8, rel=0.05)
    assert values["leak_vc1_na"] == 0


def test_nominal_loop_gain_at_the_800_mhz_balance():
    values = model.nominal_parameters()
    band = min(range(8), key=lambda b: abs(model.band_frequency(values, b) - 800e6))
    vctrl = model.band_vctrl(values, band, 800e6)
    icp = (values["icp_up_ua_per_v"] + values["icp_dn_ua_per_v"]) / 2 * vctrl * 1e-6
    assert band == 1
    assert icp * model.band_gain(values, band, vctrl) / 8 == pytest.approx(980, rel=0.02)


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
