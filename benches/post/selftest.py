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
temp_c = float(os.environ["SIGNOFF_TEMP"])
table = measure.read_table(run / "selftest.txt", 2)
vcm_table = measure.read_table(run / "selftest_vcm.txt", 2)
current = CODES * LSB_A

# conformance and slope of each trim block's readings against the nominal currents
worst = 0.0
slope_errors = []
for trim, start in TRIMS.items():
    readings = measure.settled_values(table[:, 0], table[:, 1], start + SLOT_END_S, 5e-6)
    conformance = measure.conformance_pct(current, readings)
    slope, _ = measure.fit_log_line(current, readings)
    slope_errors.append(measure.slope_error_pct(slope, temp_c))
    print(f"selftest: trim {trim:+d}: conformance {conformance:.3f} %, slope {-1e3 * slope:.2f} mV/decade "
          f"({slope_errors[-1]:+.2f} %), vtest {readings.min():.3f} V to {readings.max():.3f} V", flush=True)
    worst = max(worst, conformance)

    # intercept at trim 000 from code 3 of the high range (0.96 uA), moved to 1 uA along the fitted slope
    if trim == 0:
        nearest = int(np.argmin(np.abs(np.log10(current / 1e-6))))
        slot_end = start + SLOT_END_S[nearest]
        vcm = measure.settled_value(vcm_table[:, 0], vcm_table[:, 1], slot_end - 5e-6, slot_end)
        intercept = measure.level_at(current, readings, 1e-6) - vcm
        print(f"selftest: trim +0: vcm {vcm:.4f} V beside code {CODES[nearest]} "
              f"({1e9 * current[nearest]:.0f} nA)", flush=True)

print(f"conformance_pct = {worst:.4f}")
print(f"slope_error_pct = {measure.largest_magnitude(slope_errors):.4f}")
print(f"vout_vcm_1ua_mv = {1e3 * intercept:.3f}")
