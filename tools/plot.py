#!/usr/bin/env python3
"""Plots of the chain and the law"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from twilog import measure  # noqa: E402


def chain(source, target):
    """Plot vout of the whole-chain transient against time."""
    table = measure.read_table(source, 2)
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(1e6 * table[:, 0], table[:, 1], linewidth=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vout (V)")
    axes.set_title("Whole chain at tt, iin stepped 10 nA to 10 uA (extracted core)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


def law(source, target):
    """Plot vout against the input current and the error against the best-fit line."""
    table = measure.read_law_sweep(source)
    current, vout = table[:, 1], table[:, 2]
    inside = current > 9.9e-9
    slope, intercept = measure.fit_log_line(current[inside], vout[inside])
    error = 100 * (10 ** ((vout - (slope * np.log10(current) + intercept)) / slope) - 1)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    top.semilogx(current, vout, "o-", markersize=3)
    top.set_ylabel("vout (V)")
    top.set_title(f"Log law at tt, {-1e3 * slope:.1f} mV per decade (extracted core)")
    bottom.semilogx(current, error, "o-", markersize=3)
    bottom.set_xlabel("iin (A)")
    bottom.set_ylabel("error (%)")
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("chain", "law"):
        sys.exit("usage: plot.py chain DATA PNG, or plot.py law RUN_FOLDER PNG")
    {"chain": chain, "law": law}[sys.argv[1]](sys.argv[2], sys.argv[3])
    print(f"plot: wrote {sys.argv[3]}")
