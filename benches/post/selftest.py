#!/usr/bin/env python3
"""Test-mode readings at the test pin"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from twilog import measure  # noqa: E402

# slot ends within a trim block, and the nominal DAC current of each slot
SLOT_END_S = np.array([50, 100, 150, 200, 240, 300, 450, 700]) * 1e-6
CODES = np.array([31, 10, 3, 1, 31, 10, 3, 1])
LSB_A = np.array([320e-9] * 4 + [10e-9] * 4)
TRIMS = {-4: 100e-6, 0: 800e-6, 3: 1500e-6}

run = Path(os.environ.get("SIGNOFF_DIR", "."))
table = measure.read_table(run / "selftest.txt", 2)
current = CODES * LSB_A

# conformance of each trim block's readings against the nominal currents
worst = 0.0
for trim, start in TRIMS.items():
    readings = measure.settled_values(table[:, 0], table[:, 1], start + SLOT_END_S, 5e-6)
    conformance = measure.conformance_pct(current, readings)
    slope, _ = measure.fit_log_line(current, readings)
    print(f"selftest: trim {trim:+d}: conformance {conformance:.3f} %, slope {-1e3 * slope:.2f} mV/decade, "
          f"vtest {readings.min():.3f} V to {readings.max():.3f} V", flush=True)
    worst = max(worst, conformance)
print(f"conformance_pct = {worst:.4f}")
