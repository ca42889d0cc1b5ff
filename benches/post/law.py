#!/usr/bin/env python3
"""Log law figures"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from twilog import measure  # noqa: E402

# join the sweeps up and down from 1 uA, which share their first point
run = Path(os.environ.get("SIGNOFF_DIR", "."))
table = measure.read_law_sweep(run)
current, vout, vcm = table[:, 1], table[:, 2], table[:, 3]
inside = (current > 9.9e-9) & (current < 1.01e-5)
if inside.sum() != 13 or not np.any(current < 1.1e-9):
    sys.exit(f"law: expected 13 points from 10 nA to 10 uA and one at 1 nA, got {len(current)}")

# fit the line and refer errors to the input
slope, _ = measure.fit_log_line(current[inside], vout[inside])
temp_c = float(os.environ["SIGNOFF_TEMP"])
print(f"conformance_pct = {measure.conformance_pct(current[inside], vout[inside]):.4f}")
print(f"slope_error_pct = {measure.slope_error_pct(slope, temp_c):.4f}")
print(f"slope_mv_per_decade = {-1e3 * slope:.3f}")
one_na = current < 1.1e-9
print(f"conformance_1na_pct = {measure.conformance_pct(current[one_na], vout[one_na], current[inside], vout[inside]):.4f}")

# intercept against vcm at 1 uA
at_1ua = np.argmin(np.abs(np.log10(current / 1e-6)))
print(f"intercept_mv = {1e3 * (vout[at_1ua] - vcm[at_1ua]):.3f}")
