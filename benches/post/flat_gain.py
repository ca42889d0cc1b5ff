#!/usr/bin/env python3
"""Flat gain of the output buffer at the slope code picked at 27 C"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from twilog import measure  # noqa: E402

# gain that cancels the plain slope's drift, from its measured value at tt
TARGET = {0: 4.315, 27: 3.909, 70: 3.395}
CODES = np.arange(-16, 16)

run = Path(os.environ.get("SIGNOFF_DIR", "."))


def gains(temp_c):
    """A3's DC gain at each slope code from the two vlog points of the sweep"""
    table = measure.read_table(run / f"flat_gain_{temp_c}.txt", 3)
    if table.shape[0] != 2 * CODES.size:
        sys.exit(f"flat_gain: {table.shape[0]} points at {temp_c} C, expected {2 * CODES.size}")
    points = table.reshape(CODES.size, 2, 3)
    if not np.array_equal(np.rint(points[:, 0, 2]), CODES) or not np.array_equal(points[:, 0, 2], points[:, 1, 2]):
        sys.exit(f"flat_gain: the sweep at {temp_c} C does not hold codes -16 to +15 in order")
    step = points[:, 1, 0] - points[:, 0, 0]
    if np.any(step <= 0):
        sys.exit(f"flat_gain: the vlog points at {temp_c} C are not increasing")
    return (points[:, 1, 1] - points[:, 0, 1]) / step


gain = {temp_c: gains(temp_c) for temp_c in TARGET}

# pick the code at 27 C alone, as the prober does
picked = int(np.argmin(np.abs(gain[27] - TARGET[27])))
code = int(CODES[picked])
errors = {temp_c: 100 * (gain[temp_c][picked] / TARGET[temp_c] - 1) for temp_c in TARGET}

# report the trim's ends and its centre for the model
for end in (-16, 0, 15):
    values = ", ".join(f"{gain[temp_c][end + 16]:.4f} at {temp_c} C" for temp_c in (0, 27, 70))
    print(f"flat_gain: strim {end:+d}: gain {values}", flush=True)
for temp_c in (0, 27, 70):
    print(f"flat_gain: {temp_c} C: gain {gain[temp_c][picked]:.4f} against {TARGET[temp_c]}, "
          f"{errors[temp_c]:+.3f} %", flush=True)
print(f"code = {code}")
print(f"gain_0c = {gain[0][picked]:.5f}")
print(f"gain_27c = {gain[27][picked]:.5f}")
print(f"gain_70c = {gain[70][picked]:.5f}")
print(f"span_pct = {max(abs(errors[0]), abs(errors[70])):.4f}")
