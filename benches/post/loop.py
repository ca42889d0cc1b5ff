#!/usr/bin/env python3
"""Phase margin of a loop over its probe runs"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from twilog import measure  # noqa: E402

# one file per trim code (and input level), worst margin wins
bench = sys.argv[1]
run = Path(os.environ.get("SIGNOFF_DIR", "."))
files = sorted(run.glob(f"{bench}_*.txt"))
if not files:
    sys.exit(f"{bench}: no loop-gain records in {run}")
margins = {}
for path in files:
    table = measure.read_table(path, 3)
    loop_gain = table[:, 1] + 1j * table[:, 2]
    case = path.stem[len(bench) + 1:]
    margins[case] = measure.phase_margin_deg(table[:, 0], loop_gain)
    crossover = measure.crossover_hz(table[:, 0], loop_gain)
    print(f"{bench}: {case}: phase margin {margins[case]:.1f} deg at {crossover / 1e3:.1f} kHz", flush=True)
worst = min(margins, key=margins.get)
print(f"pm_deg = {margins[worst]:.3f}")
print(f"{bench}: worst case {worst}")
