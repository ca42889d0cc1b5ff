#!/usr/bin/env python3
"""Test DAC DNL on both ranges"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from twilog import measure  # noqa: E402

# read each slot over the last 2 us of its 10 us, and put the slots back into code order
run = Path(os.environ.get("SIGNOFF_DIR", "."))
step_end = 120e-6 + 10e-6 * np.arange(32)
for index, name, unit, scale in ((0, "low", "na", 1e9), (1, "high", "ua", 1e6)):
    table = measure.read_table(run / f"dac_{index}.txt", 3)
    off = measure.settled_value(table[:, 0], table[:, 1], 15e-6, 20e-6)
    readings = measure.settled_values(table[:, 0], table[:, 1], step_end, 2e-6)
    held = measure.settled_values(table[:, 0], table[:, 2], step_end, 2e-6)
    transfer = measure.codes_in_order(held, readings, 5)
    print(f"dac: {name} range: {1e12 * off:.3f} pA into sum with test mode off", flush=True)
    np.savetxt(run / f"dac_levels_{index}.txt", transfer, header="current_a at codes 0 to 31")

    # take the DNL with the end-point LSB
    dnl = measure.dnl_lsb(transfer)
    print(f"dnl_{name}_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"dnl16_{name}_lsb = {dnl[15]:.4f}")
    print(f"lsb_{name}_{unit} = {scale * (transfer[-1] - transfer[0]) / 31:.5f}")
    print(f"zero_{name}_pa = {1e12 * transfer[0]:.3f}")
