#!/usr/bin/env python3
"""Bias start-up time"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from twilog import measure  # noqa: E402

# the live Iref from the operating point, as the deck printed it
run = Path(os.environ.get("SIGNOFF_DIR", "."))
log = (run / "run.log").read_text()
found = re.search(r"^iref_live_ua\s*=\s*(\S+)", log, re.M)
if not found:
    sys.exit("startup: the deck printed no live Iref")
live = float(found.group(1)) * 1e-6
if not 0.5e-6 < live < 2e-6:
    sys.exit(f"startup: the live operating point carries {live * 1e6:.3f} uA, not a live core near 1 uA")

# refuse a record that starts near the live state rather than from zero
table = measure.read_table(run / "startup.txt", 2)
time, iref = table[:, 0], table[:, 1]
if iref[0] > 0.05 * live:
    sys.exit(f"startup: Iref starts at {iref[0] * 1e6:.3f} uA, so the transient was not a cold start")
print(f"startup: Iref {iref[0] * 1e9:.3f} nA at {time[0] * 1e9:.2f} ns, live {live * 1e6:.3f} uA", flush=True)

# time from the start of the ramp to within 5 % of the live value for good
# A uic run records its first point a fraction of a step after zero, so the time is counted from that point
# and the offset added back.
settle = time[0] + measure.settling_time(time, iref, live, 0.05 * live, start=time[0])
print(f"time_us = {settle * 1e6:.3f}")
