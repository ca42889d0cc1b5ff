#!/usr/bin/env python3
"""Emitter clamp margin at 10 nA"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from twilog import measure  # noqa: E402

CODES = ["-4", "0", "3"]

run = Path(os.environ.get("SIGNOFF_DIR", "."))
ratios = {}
margins = {}
for code in CODES:
    path = run / f"clamp_{code}.txt"
    if not path.exists():
        sys.exit(f"clamp: no sweep at trim code {code}; its operating point failed")

    # take the 10 nA point, the last of the sweep down
    table = measure.read_table(path, 6)
    decade, sense, sink, margin = table[-1, 0], table[-1, 1], table[-1, 3], table[-1, 5]
    if abs(decade) > 1e-6:
        sys.exit(f"clamp: the sweep at trim code {code} ended at {decade} decades, not at 10 nA")
    if not sink > 0:
        sys.exit(f"clamp: the sink carries {sink} A at trim code {code}")
    ratios[code] = sense / sink
    margins[code] = 1e3 * margin
    print(f"clamp: code {int(code):+d}: sense {1e9 * sense:.3f} nA against a {1e9 * sink:.1f} nA sink, "
          f"ve {margins[code]:.1f} mV below the threshold", flush=True)

# report the worst code
worst = max(ratios, key=ratios.get)
print(f"ratio = {ratios[worst]:.5f}")
print(f"margin_mv = {min(margins.values()):.2f}")
print(f"clamp: worst code {worst}")
