#!/usr/bin/env python3
"""Settling after the flat mode and the slope trim change"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from twilog import measure  # noqa: E402

# each record: the flat step, then the strim step 100 us later, each read to the end of its slot
RECORDS = {"10u": 20e-6, "10n": 320e-6}
SLOT = 100e-6
TARGET = measure.ideal_slope_v_per_decade(27.0)

run = Path(os.environ.get("SIGNOFF_DIR", "."))
band = TARGET * np.log10(1.01)
worst = 0.0
for level, t_flat in RECORDS.items():
    table = measure.read_table(run / f"flat_settle_{level}.txt", 2)
    time, difference = table[:, 0], table[:, 1]
    for change, start in (("flat", t_flat), ("strim", t_flat + SLOT)):
        end = start + SLOT
        final = measure.settled_value(time, difference, end - 5e-6, end)
        window = (time >= start - 1e-6) & (time <= end)
        settle = measure.settling_time(time[window], difference[window], final, band, start=start)
        before = measure.settled_value(time, difference, start - 5e-6, start)
        print(f"flat_settle: {level}: {change}: {1e3 * before:.2f} mV to {1e3 * final:.2f} mV "
              f"in {1e6 * settle:.2f} us", flush=True)
        worst = max(worst, settle)
print(f"settle_us = {1e6 * worst:.3f}")
