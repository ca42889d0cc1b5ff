#!/usr/bin/env python3
"""Flat-mode bandwidth at 10 nA"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from twilog import measure  # noqa: E402

# read the transfer from input current to vout
run = Path(os.environ.get("SIGNOFF_DIR", "."))
table = measure.read_table(run / "bandwidth.txt", 2)
print(f"f3db_khz = {measure.f3db_hz(table[:, 0], table[:, 1]) / 1e3:.4f}")
print(f"transresistance_mohm = {table[0, 1] / 1e6:.4f}")
