#!/usr/bin/env python3
"""Overshoot of vlog after a small input step"""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from twilog import measure  # noqa: E402

STEP_S = 20e-6
WINDOW_S = 10e-6
SLOPE_TOLERANCE = 0.2

run = Path(os.environ.get("SIGNOFF_DIR", "."))
temp_c = float(os.environ["SIGNOFF_TEMP"])
ideal = measure.ideal_slope_v_per_decade(temp_c)
worst = 0.0
for name, level, ratio in (("10n", 10e-9, 1.1), ("10u", 10e-6, 0.9)):
    table = measure.read_table(run / f"ringing_{name}.txt", 4)
    time, vlog, vout, vcm = table.T

    # refuse an operating point off the law, where the step would not test the loop in its range
    start = measure.settled_value(time, vout - vcm, STEP_S - WINDOW_S, STEP_S)
    expected = -ideal * math.log10(level / 1e-6)
    if abs(start - expected) > 0.1:
        sys.exit(f"ringing: at {name}A vout - vcm is {1e3 * start:.1f} mV, not near {1e3 * expected:.0f} mV")

    # the output must move by the step's share of a decade, with the right sign
    final = measure.settled_value(time, vout - vcm, time[-1] - WINDOW_S, time[-1])
    moved = (final - start) / (-ideal * math.log10(ratio))
    if abs(moved - 1.0) > SLOPE_TOLERANCE:
        sys.exit(f"ringing: at {name}A vout moved {moved:.2f} of the expected step, so the step has not settled")

    overshoot = measure.step_overshoot_pct(time, vlog, STEP_S, WINDOW_S)
    overshoot_out = measure.step_overshoot_pct(time, vout, STEP_S, WINDOW_S)
    print(f"ringing: {name}A: vout - vcm {1e3 * start:.1f} mV, step {1e3 * (final - start):.2f} mV at vout, "
          f"overshoot {overshoot:.2f} % at vlog, {overshoot_out:.2f} % at vout", flush=True)
    print(f"overshoot_{name}_pct = {overshoot:.3f}")
    worst = max(worst, overshoot)
print(f"overshoot_pct = {worst:.3f}")
