#!/usr/bin/env python3
"""Phase margin of a loop over its probe runs"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from twilog import measure  # noqa: E402

# one file per trim code (and input level), worst margin wins
CASES = {
    "loop_log": ["-4", "0", "3"],
    "loop_overload": ["20u", "50u", "100u"],
    "loop_reference": ["10n_-4", "10n_0", "10n_3", "10u_-4", "10u_0", "10u_3"],
    "loop_buffer": ["-4", "0", "3"],
    "loop_buffer_flat": ["-16", "15"],
    "loop_vcm": ["-4", "0", "3"],
}
bench = sys.argv[1]
run = Path(os.environ.get("SIGNOFF_DIR", "."))
missing = [case for case in CASES[bench] if not (run / f"{bench}_{case}.txt").exists()]
if missing:
    sys.exit(f"{bench}: no loop-gain record for {', '.join(missing)}; its operating point failed")
margins = {}
for path in (run / f"{bench}_{case}.txt" for case in CASES[bench]):
    table = measure.read_table(path, 3)
    loop_gain = table[:, 1] + 1j * table[:, 2]
    case = path.stem[len(bench) + 1:]
    margins[case] = measure.phase_margin_deg(table[:, 0], loop_gain)
    crossover = measure.crossover_hz(table[:, 0], loop_gain)
    print(f"{bench}: {case}: phase margin {margins[case]:.1f} deg at {crossover / 1e3:.1f} kHz", flush=True)
worst = min(margins, key=margins.get)
print(f"pm_deg = {margins[worst]:.3f}")
print(f"{bench}: worst case {worst}")
