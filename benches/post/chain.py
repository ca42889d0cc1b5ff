#!/usr/bin/env python3
"""Settled levels of the whole chain"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from twilog import measure  # noqa: E402

# levels and the end of each one's slot, as the deck's input waveform holds them
LEVELS_A = np.array([10e-9, 31.6e-9, 100e-9, 316e-9, 1e-6, 3.16e-6, 10e-6])
SLOT_END_S = np.array([700e-6, 850e-6, 910e-6, 950e-6, 970e-6, 990e-6, 1010e-6])

# average over the last 4 us of each slot
run = Path(os.environ.get("SIGNOFF_DIR", "."))
table = measure.read_table(run / "chain.txt", 2)
settled = measure.settled_values(table[:, 0], table[:, 1], SLOT_END_S, 4e-6)
for level, value in zip(LEVELS_A, settled):
    print(f"chain: {level * 1e9:8.1f} nA: vout {value:.4f} V", flush=True)

# conformance of the settled levels, and the time from power-up to within 3 % at 10 nA
print(f"conformance_pct = {measure.conformance_pct(LEVELS_A, settled):.4f}")
slope, _ = measure.fit_log_line(LEVELS_A, settled)
band = abs(slope) * np.log10(1.03)
first = table[table[:, 0] <= SLOT_END_S[0]]
print(f"powerup_10na_us = {1e6 * measure.settling_time(first[:, 0], first[:, 1], settled[0], band, start=first[0, 0]):.2f}")

# slope against the ideal at this corner's temperature
temp_c = float(os.environ["SIGNOFF_TEMP"])
print(f"slope_mv_per_decade = {-1e3 * slope:.3f}")
print(f"slope_error_pct = {measure.slope_error_pct(slope, temp_c):.4f}")

# intercept, vout - vcm over the 1 uA slot
vcm_table = measure.read_table(run / "chain_vcm.txt", 2)
one_ua = int(np.argmin(np.abs(LEVELS_A - 1e-6)))
vcm = measure.settled_value(vcm_table[:, 0], vcm_table[:, 1], SLOT_END_S[one_ua] - 4e-6, SLOT_END_S[one_ua])
print(f"chain: vcm {vcm:.4f} V over the 1 uA slot", flush=True)
print(f"vcm_1ua_v = {vcm:.4f}")
print(f"vout_vcm_1ua_mv = {1e3 * (measure.level_at(LEVELS_A, settled, 1e-6) - vcm):.3f}")
