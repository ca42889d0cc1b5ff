#!/usr/bin/env python3
"""Trim steps at 1 uA"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from twilog import measure  # noqa: E402

# code -4 until 20 us, then codes -3 to +3 in 15 us slots, read over each slot's last 5 us
CODES = np.arange(-4, 4)
SLOT_END_S = 20e-6 + 15e-6 * np.arange(8)

run = Path(os.environ.get("SIGNOFF_DIR", "."))
table = measure.read_table(run / "trim.txt", 2)
offset = measure.settled_values(table[:, 0], table[:, 1], SLOT_END_S, 5e-6)

# keep the settled levels for the datasheet's curve
np.savetxt(run / "trim_levels.txt", np.column_stack([CODES, offset]), header="code vout_vcm_v")

# steps between neighbouring codes, negative where the trim runs backwards
steps = np.diff(offset)
for code, value in zip(CODES, offset):
    print(f"trim: code {code:+d}: vout - vcm = {1e3 * value:.2f} mV", flush=True)
print(f"step_min_mv = {1e3 * steps.min():.3f}")
print(f"step_max_mv = {1e3 * steps.max():.3f}")
print(f"intercept_mv = {1e3 * offset[4]:.3f}")
print(f"trimmable = {int(offset[0] <= 0 <= offset[-1])}")
