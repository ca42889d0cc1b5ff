#!/usr/bin/env python3
"""Bandwidth at 10 nA, and up the range for the datasheet"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from twilog import measure  # noqa: E402

# read the transfer from input current to vout
run = Path(os.environ.get("SIGNOFF_DIR", "."))
table = measure.read_table(run / "bandwidth.txt", 2)
f3db = measure.f3db_hz(table[:, 0], table[:, 1])
print(f"f3db_khz = {f3db / 1e3:.4f}")
print(f"transresistance_mohm = {table[0, 1] / 1e6:.4f}")

# report the points above the range's foot, which no row judges
for name, current in (("100n", "100 nA"), ("1u", "1 uA"), ("10u", "10 uA")):
    table = measure.read_table(run / f"bandwidth_{name}.txt", 2)
    print(f"bandwidth: {current}: {measure.f3db_hz(table[:, 0], table[:, 1]) / 1e3:.2f} kHz")
