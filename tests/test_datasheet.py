"""Characteristics table tests."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402

SLOPE = {"name": "slope", "min": -3, "max": 3, "unit": "%"}
BANDWIDTH = {"name": "bandwidth", "min": 2, "unit": "kHz"}
SPREAD = {"name": "clamp_ratio_spread", "max": 0.1, "statistic": "3sigma"}


def test_margin_takes_the_nearer_limit():
    assert datasheet.margin(SLOPE, 2.5) == 0.5
    assert abs(datasheet.margin(SLOPE, -2.9) - 0.1) < 1e-12
    assert datasheet.margin(BANDWIDTH, 1.5) < 0


def test_limit_text():
    assert datasheet.limit_text(SLOPE) == "-3 to 3 %"
    assert datasheet.limit_text(BANDWIDTH) == "2 kHz min"
    assert datasheet.limit_text(SPREAD) == "0.1 max"


def test_spread_over_corners():
    pairs = [("tt", 4.94), ("slow", 4.96), ("fast", 4.77)]
    assert datasheet.spread(BANDWIDTH, pairs) == ("4.77 kHz", "4.94 kHz", "4.96 kHz", "fast, slow, tt")


def test_spread_over_samples_gives_the_mean():
    pairs = [("tt sample 1", 0.1), ("tt sample 2", 0.3)]
    assert datasheet.spread({"name": "dnl", "max": 0.5}, pairs) == ("0.1", "0.2 (mean)", "0.3", "tt")


def test_spread_of_a_three_sigma_row():
    pairs = [("tt, 3sigma of 24 samples", -0.003), ("tt, 3sigma of 24 samples", 0.061)]
    assert datasheet.spread(SPREAD, pairs) == ("-0.003", "", "0.061", "tt, mean ± 3 sigma")
