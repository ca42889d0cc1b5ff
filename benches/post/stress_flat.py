#!/usr/bin/env python3
"""Flat-mode overload, zero and reversed input"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from twilog import measure  # noqa: E402

DEVICES = ["q1", "q2", "bias_q1", "bias_q2", "vcm_upper", "vcm_lower"]
# returns to 10 nA after 100 uA, zero and -1 uA, each slot's end
RECOVERIES = {"overload": (351e-6, 700e-6), "zero": (801e-6, 1150e-6), "negative": (1251e-6, 1600e-6)}
# the step from 1 uA straight to 100 uA comes last, apart from the rest
FAST_STEP = 1650e-6
# the buffer's gain is read at 10 nA and again where the clamp holds the core
HELD = {"zero": (790e-6, 800e-6), "negative": (1240e-6, 1250e-6)}
REFERENCE = (690e-6, 700e-6)

run = Path(os.environ.get("SIGNOFF_DIR", "."))
table = measure.read_table(run / "stress_flat.txt", 10)
time, out, log, vout = table[:, 0], table[:, 1], table[:, 2], table[:, 9]

# largest Vce of every npn, before the fast step and after it
before, after = time < FAST_STEP, time >= FAST_STEP
worst, fast = -np.inf, -np.inf
for index, name in enumerate(DEVICES, start=3):
    peak, step_peak = table[before, index].max(), table[after, index].max()
    print(f"stress_flat: {name}: largest Vce {peak:.3f} V, {step_peak:.3f} V after the fast step", flush=True)
    worst, fast = max(worst, peak), max(fast, step_peak)
print(f"vce_max_v = {worst:.4f}")
print(f"vce_fast_step_v = {fast:.4f}")

# recovery to within 3 % of the settled 10 nA output
band = measure.ideal_slope_v_per_decade(27.0) * np.log10(1.03)
for name, (start, end) in RECOVERIES.items():
    settled = measure.settled_value(time, out, end - 5e-6, end)
    window = (time >= start) & (time <= end)
    try:
        recovery = measure.settling_time(time[window], out[window], settled, band, start=start)
    except ValueError:
        print(f"stress_flat: recovery after the {name} input did not settle within "
              f"{1e6 * (end - start):.0f} us", flush=True)
        continue
    print(f"recovery_{name}_us = {1e6 * recovery:.2f}")

# A3's swing: with the core held by the clamp, vout - vcm must still be the buffer's gain times vlog - vcm
reference = measure.settled_value(time, out, *REFERENCE) / measure.settled_value(time, log, *REFERENCE)
shortfall = []
for name, (start, end) in HELD.items():
    level = measure.settled_value(time, out, start, end)
    gain = level / measure.settled_value(time, log, start, end)
    shortfall.append(100 * (1 - gain / reference))
    print(f"stress_flat: {name} input: vout - vcm {1e3 * level:.1f} mV, vout "
          f"{measure.settled_value(time, vout, start, end):.3f} V, gain {gain:.4f} against {reference:.4f} at 10 nA",
          flush=True)
print(f"swing_shortfall_pct = {measure.largest_magnitude(shortfall):.4f}")
