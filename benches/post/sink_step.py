#!/usr/bin/env python3
"""Overshoot of the overload sink's gate after a small step above the range"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from twilog import measure  # noqa: E402

STEP_S = 80e-6
WINDOW_S = 10e-6
# the sink must carry the overload before the step, or the step does not test its loop
SINK_ON_V = 0.4

run = Path(os.environ.get("SIGNOFF_DIR", "."))
worst = 0.0
for name in ("50u", "100u"):
    table = measure.read_table(run / f"sink_step_{name}.txt", 4)
    time, gate, a1out, vlog = table.T

    # refuse a sink that is off before the step
    before = measure.settled_value(time, gate, STEP_S - WINDOW_S, STEP_S)
    if before < SINK_ON_V:
        sys.exit(f"sink_step: at {name}A the sink's gate sits at {before:.3f} V, so the sink is off")

    overshoot = measure.step_overshoot_pct(time, gate, STEP_S, WINDOW_S)
    overshoot_vlog = measure.step_overshoot_pct(time, vlog, STEP_S, WINDOW_S)
    final = measure.settled_value(time, gate, time[-1] - WINDOW_S, time[-1])
    print(f"sink_step: {name}A: sink gate {before:.3f} V to {final:.3f} V, overshoot {overshoot:.2f} % at the gate, "
          f"{overshoot_vlog:.2f} % at vlog", flush=True)
    print(f"overshoot_{name}_pct = {overshoot:.3f}")
    worst = max(worst, overshoot)
print(f"overshoot_pct = {worst:.3f}")
