#!/usr/bin/env python3
"""Trim steps at 1 uA"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from twilog import measure  # noqa: E402

# read vout - vcm for codes -4 to +3
run = Path(os.environ.get("SIGNOFF_DIR", "."))
table = measure.read_table(run / "trim.txt", 3)
codes, offset = table[:, 1], table[:, 2]
if not np.array_equal(codes, np.arange(-4, 4)):
    sys.exit(f"trim: expected codes -4 to 3 in order, got {codes}")

# steps between neighbouring codes, negative where the trim runs backwards
steps = np.diff(offset)
for code, value in zip(codes, offset):
    print(f"trim: code {int(code):+d}: vout - vcm = {1e3 * value:.2f} mV", flush=True)
print(f"step_min_mv = {1e3 * steps.min():.3f}")
print(f"step_max_mv = {1e3 * steps.max():.3f}")
print(f"intercept_mv = {1e3 * offset[4]:.3f}")
print(f"trimmable = {int(offset[0] <= 0 <= offset[-1])}")
