#!/usr/bin/env python3
"""Test DAC DNL on both ranges"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from twilog import measure  # noqa: E402

# read one line per range and code
run = Path(os.environ.get("SIGNOFF_DIR", "."))
table = measure.read_table(run / "dac.txt", 4)
ranges, codes, current = table[:, 1], table[:, 2], table[:, 3]

# take the DNL of each range with its end-point LSB
for index, name, unit, scale in ((0, "low", "na", 1e9), (1, "high", "ua", 1e6)):
    pick = ranges == index
    if pick.sum() != 32 or not np.array_equal(codes[pick], np.arange(32)):
        sys.exit(f"dac: range {name} needs codes 0 to 31, got {codes[pick]}")
    transfer = current[pick]
    dnl = measure.dnl_lsb(transfer)
    print(f"dnl_{name}_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"dnl16_{name}_lsb = {dnl[15]:.4f}")
    print(f"lsb_{name}_{unit} = {scale * (transfer[-1] - transfer[0]) / 31:.5f}")
    print(f"zero_{name}_pa = {1e12 * transfer[0]:.3f}")
