#!/usr/bin/env python3
"""Log law figures at trim -4, 000 and +3"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from twilog import measure  # noqa: E402

CODES = {"-4": "m4", "0": "0", "3": "p3"}

run = Path(os.environ.get("SIGNOFF_DIR", "."))
temp_c = float(os.environ["SIGNOFF_TEMP"])
for code, label in CODES.items():
    # join the sweeps up and down from 1 uA, which share their first point
    up = run / f"law_up_{code}.txt"
    down = run / f"law_down_{code}.txt"
    if not (up.exists() and down.exists()):
        sys.exit(f"law_trim: no sweep at trim code {code}; its operating point failed")
    table = np.vstack([measure.read_table(up, 4), measure.read_table(down, 4)[1:]])
    table = table[np.argsort(table[:, 1])]
    current, vout, vcm = table[:, 1], table[:, 2], table[:, 3]
    inside = (current > 9.9e-9) & (current < 1.01e-5)
    if inside.sum() != 13:
        sys.exit(f"law_trim: expected 13 points from 10 nA to 10 uA at trim code {code}, got {inside.sum()}")

    # fit the line, refer errors to the input, read the intercept at 1 uA
    slope, _ = measure.fit_log_line(current[inside], vout[inside])
    at_1ua = np.argmin(np.abs(np.log10(current / 1e-6)))
    conformance = measure.conformance_pct(current[inside], vout[inside])
    slope_error = measure.slope_error_pct(slope, temp_c)
    intercept = 1e3 * (vout[at_1ua] - vcm[at_1ua])
    print(f"law_trim: code {int(code):+d}: conformance {conformance:.3f} %, slope {slope_error:+.3f} %, "
          f"vout - vcm at 1 uA {intercept:.2f} mV", flush=True)
    print(f"conformance_{label}_pct = {conformance:.4f}")
    print(f"slope_error_{label}_pct = {slope_error:.4f}")
    print(f"intercept_{label}_mv = {intercept:.3f}")
