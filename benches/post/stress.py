#!/usr/bin/env python3
"""Collector-emitter voltages and recovery under stress"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from twilog import measure  # noqa: E402

DEVICES = ["q1", "q2", "bias_q1", "bias_q2", "vcm_upper", "vcm_lower"]
# returns to 10 nA: after 100 uA, after zero input, after -1 uA, each slot's end
RECOVERIES = {"overload": (551e-6, 900e-6), "zero": (1001e-6, 1300e-6), "negative": (1401e-6, 1900e-6)}
# start of each step to 100 uA across the power-up hold's release, in us, as in the deck
STEPS_US = [30, 35, 40, 45, 50, 55, 60, 65, 70]

run = Path(os.environ.get("SIGNOFF_DIR", "."))
late = measure.read_table(run / "stress_vddd_late.txt", 9)
first = measure.read_table(run / "stress_vddd_first.txt", 9)
cold = measure.read_table(run / "stress_cold.txt", 9)
steps = {start: measure.read_table(run / f"stress_step_{start}.txt", 9) for start in STEPS_US}

# Q1's Vce for each step across the release, each run to its end at 100 us
for start, table in steps.items():
    if table[-1, 0] < 100e-6 * (1 - 1e-6):
        sys.exit(f"stress: the run with the step at {start} us stopped at {1e6 * table[-1, 0]:.1f} us")
    print(f"stress: step to 100 uA at {start} us: largest Vce of Q1 {table[:, 2].max():.3f} V", flush=True)

# largest Vce of every npn over both supply orders, the slow cold start and the steps across the release
worst = -np.inf
for index, name in enumerate(DEVICES, start=2):
    peak = max(table[:, index].max() for table in [late, first, cold, *steps.values()])
    print(f"stress: {name}: largest Vce {peak:.3f} V", flush=True)
    worst = max(worst, peak)
print(f"vce_max_v = {worst:.4f}")
print(f"stress: largest Vce in the 500 us cold start with 10 uA, {cold[:, 2:8].max():.3f} V", flush=True)

# recovery to within 3 % of the settled 10 nA output, with the ideal slope at this temperature
time, vout = late[:, 0], late[:, 1]
band = measure.ideal_slope_v_per_decade(float(os.environ["SIGNOFF_TEMP"])) * np.log10(1.03)
for name, (start, end) in RECOVERIES.items():
    settled = measure.settled_value(time, vout, end - 5e-6, end)
    window = (time >= start) & (time <= end)
    try:
        recovery = measure.settling_time(time[window], vout[window], settled, band, start=start)
    except ValueError:
        # a record, not a limit: say so and leave the figure out
        print(f"stress: recovery after the {name} input did not settle within {1e6 * (end - start):.0f} us", flush=True)
        continue
    print(f"recovery_{name}_us = {1e6 * recovery:.2f}")

# the test pin must stay undriven while vdda is up and vddd absent
undriven = late[(late[:, 0] > 20e-6) & (late[:, 0] < 200e-6), 8]
print(f"vtest_without_vddd_mv = {1e3 * np.abs(undriven).max():.2f}")
