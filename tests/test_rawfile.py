import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from analysis import rawfile  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "rc_small.raw"


def write_variant(tmp_path, old, new, count=1):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "variant.raw"
    path.write_text(text.replace(old, new, count))
    return path


# KNOWN FILE


def test_reads_names_and_values():
    data = rawfile.read(CASE)
    assert list(data) == ["time", "v(in)", "v(out)", "i(vdd)"]
    np.testing.assert_array_equal(data["time"], [0, 1e-10, 3e-10, 7e-10])
    np.testing.assert_array_equal(data["v(in)"], [0, 1.8, 1.8, 1.8])
    np.testing.assert_array_equal(data["v(out)"], [0, 0.2, 0.9, 1.5])
    np.testing.assert_array_equal(data["i(vdd)"], [-1e-3, -2.5e-3, -2e-3, -1.2e-3])


def test_accepts_string_path():
    assert rawfile.read(str(CASE))["time"].size == 4


# BAD FILES


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_text("")
    with pytest.raises(ValueError):
        rawfile.read(path)


def test_truncated_file(tmp_path):
    lines = CASE.read_text().splitlines(keepends=True)
    path = tmp_path / "truncated.raw"
    path.write_text("".join(lines[:-3]))
    with pytest.raises(ValueError, match="truncated"):
        rawfile.read(path)


def test_header_only(tmp_path):
    text = CASE.read_text()
    path = tmp_path / "header.raw"
    path.write_text(text[:text.index("Values:")])
    with pytest.raises(ValueError):
        rawfile.read(path)


@pytest.mark.parametrize("old, new", [
    (" 2\t3.0", " 5\t3.0"),  # point index out of order
    ("9.000000000000000e-01", "9.0000x0e-01"),  # garbled number
    ("9.000000000000000e-01", "nan"),
    ("No. Points: 4", "No. Points: 3"),  # extra data
    ("No. Points: 4", "No. Points: four"),
    ("No. Variables: 4", "No. Variables: 5"),
    ("\t0\ttime\ttime", "\t0\tfrequency\tfrequency"),
    ("\t2\tV(Out)", "\t2\tv(in)"),  # repeated name
    ("\t2\tV(Out)", "\t7\tV(Out)"),  # variable index out of order
    ("Flags: real", "Flags: complex"),
    ("Values:", "Binary:"),
    ("Values:", "Numbers:"),
])
def test_garbled_file(tmp_path, old, new):
    with pytest.raises(ValueError):
        rawfile.read(write_variant(tmp_path, old, new))


def test_second_plot_refused(tmp_path):
    path = tmp_path / "two.raw"
    path.write_text(CASE.read_text() * 2)
    with pytest.raises(ValueError):
        rawfile.read(path)
