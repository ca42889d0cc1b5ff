"""Raw-file reading for the walked operating-point guesses."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model_bench  # noqa: E402

RAW = """Title: walk
Date: today
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttemp-sweep\ttemp-sweep
\t1\tv(vout)\tvoltage
\t2\tvsupply#branch\tcurrent
Values:
 0\t7.000000e+01
\t1.500000e+00
\t-2.000000e-04
 1\t6.500000e+01
\t1.450000e+00
\t-2.100000e-04
"""


def write(tmp_path, text):
    path = tmp_path / "walk.raw"
    path.write_text(text)
    return path


def test_last_point_is_read(tmp_path):
    point = model_bench.raw_last_point(write(tmp_path, RAW))
    assert point == {"temp-sweep": 65.0, "v(vout)": 1.45, "vsupply#branch": -2.1e-4}


def test_short_record_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.raw_last_point(write(tmp_path, RAW.rsplit("\n", 2)[0] + "\n"))


def test_text_that_is_not_raw_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.raw_last_point(write(tmp_path, "Error: no such vector\n"))


def test_no_walk_at_the_corner_temperature(tmp_path):
    assert model_bench.walked_guesses(tmp_path, {"temp": 27.0}, 27) == ""
