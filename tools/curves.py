#!/usr/bin/env python3
"""Datasheet curves"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from twilog import measure  # noqa: E402

CORNERS = ("slow", "tt", "fast")
LABELS = {"slow": "slow (ss, 3.0 V, 0 C)", "tt": "tt (3.3 V, 27 C)", "fast": "fast (ff, 3.6 V, 70 C)"}
SIZE = (6.4, 3.6)
DPI = 90


def _label(axes, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)


def _save(figure, target):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"curves: wrote {target}", flush=True)


def _corner_folder(spec, bench, corner):
    folder = Path(spec) / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"curves: no {bench} run at {corner} in {spec}")
    return folder


def conformance(spec, target):
    """Input-referred error from the fitted log line against input current, at each corner."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        table = measure.read_law_sweep(_corner_folder(spec, "law", corner))
        current, output = table[:, 1], table[:, 2] - table[:, 3]
        inside = (current > 9.9e-9) & (current < 10.1e-6)
        slope, _ = measure.fit_log_line(current[inside], output[inside])
        error = measure.input_error_pct(current, output, current[inside], output[inside])
        axes.semilogx(current, error, "o-", markersize=3, label=f"{LABELS[corner]}, {-1e3 * slope:.1f} mV/dec")
    axes.axvspan(10e-9, 10e-6, color="0.92", zorder=0)
    _label(axes, "iin (A)", "error, input-referred (%)",
           "Log conformance, line fitted on 10 nA to 10 uA (extracted core)")
    _save(figure, target)


def bandwidth(spec, target):
    """The -3 dB bandwidth from input current to vout against the input current, at each corner."""
    points = (("", 10e-9), ("_100n", 100e-9), ("_1u", 1e-6), ("_10u", 10e-6))
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        folder = _corner_folder(spec, "bandwidth", corner)
        edges = []
        for suffix, _ in points:
            table = measure.read_table(folder / f"bandwidth{suffix}.txt", 2)
            edges.append(measure.f3db_hz(table[:, 0], table[:, 1]))
        axes.loglog([current for _, current in points], edges, "o-", markersize=4, label=LABELS[corner])
    axes.axhline(2e3, color="0.4", linestyle="--", linewidth=0.8, label="2 kHz at 10 nA, minimum")
    _label(axes, "iin (A)", "-3 dB bandwidth (Hz)", "Bandwidth through the 5 pF source into 10 pF (extracted core)")
    _save(figure, target)


def trim(spec, target):
    """The settled vout - vcm at 1 uA at each trim code, at each corner, as the trim post script kept it."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        codes, offset = np.loadtxt(_corner_folder(spec, "trim", corner) / "trim_levels.txt", unpack=True)
        axes.plot(codes, 1e3 * offset, "o-", markersize=4, label=LABELS[corner])
    axes.axhline(0, color="0.4", linewidth=0.8)
    _label(axes, "trim code", "vout - vcm at 1 uA (mV)", "Trim steps with 1 uA forced, test mode off (extracted core)")
    _save(figure, target)


def dac(spec, target):
    """DNL of each DAC step on both ranges, every mismatch sample at tt."""
    samples = sorted(Path(spec, "dac").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise SystemExit(f"curves: no dac samples in {spec}")
    figure, panels = plt.subplots(1, 2, figsize=(SIZE[0], 3.0), dpi=DPI, sharey=True)
    for index, (panel, title) in enumerate(zip(panels, ("10 nA range", "320 nA range"))):
        for sample in samples:
            transfer = np.loadtxt(sample / f"dac_levels_{index}.txt")
            panel.plot(np.arange(1, 32), measure.dnl_lsb(transfer), linewidth=0.6, color="C0", alpha=0.5)
        panel.axhline(0.5, color="0.4", linestyle="--", linewidth=0.8)
        panel.axhline(-0.5, color="0.4", linestyle="--", linewidth=0.8)
        panel.set_title(title, fontsize=9)
        panel.set_xlabel("code")
        panel.grid(True, linewidth=0.3)
    panels[0].set_ylabel("DNL (LSB)")
    figure.suptitle(f"Test DAC DNL, {len(samples)} mismatch samples at tt", fontsize=10)
    _save(figure, target)


def step(spec, target):
    """vout after a 10 % input step at both ends of the range, at each corner."""
    figure, panels = plt.subplots(1, 2, figsize=(SIZE[0], 3.2), dpi=DPI)
    for panel, name, title in zip(panels, ("10n", "10u"), ("10 nA to 11 nA", "10 uA to 9 uA")):
        for corner in CORNERS:
            table = measure.read_table(_corner_folder(spec, "ringing", corner) / f"ringing_{name}.txt", 4)
            time, vout = table[:, 0], table[:, 2]
            before = measure.settled_value(time, vout, 15e-6, 20e-6)
            shown = time >= 10e-6
            panel.plot(1e6 * (time[shown] - 20e-6), 1e3 * (vout[shown] - before), linewidth=1, label=corner)
        panel.set_title(title, fontsize=9)
        panel.set_xlabel("time after the step (us)")
        panel.grid(True, linewidth=0.3)
    panels[0].set_ylabel("change of vout (mV)")
    panels[1].legend(fontsize=8)
    figure.suptitle("Step response through the 5 pF source (extracted core)", fontsize=10)
    _save(figure, target)


def temperature(source, target):
    """The model's law at 0, 27 and 70 C, trim 000, in both modes, with the transistors' points."""
    with open(source, newline="") as handle:
        rows = list(csv.DictReader(handle))
    figure, panels = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]), dpi=DPI, sharey=True)
    for axes, suffix, title in zip(panels, ("", "_flat"), ("Plain mode", "Flat mode, strim 0")):
        for color, temp in zip(("C0", "C1", "C3"), (0, 27, 70)):
            for kind in ("model", "transistors"):
                chosen = [row for row in rows
                          if row["source"] == kind + suffix and abs(float(row["temp_c"]) - temp) < 0.01]
                if not chosen:
                    raise SystemExit(f"curves: no {kind + suffix} rows at {temp} C in {source}")
                current = np.array([float(row["iin_a"]) for row in chosen])
                output = np.array([1e3 * float(row["vout_vcm_v"]) for row in chosen])
                if kind == "model":
                    slope, _ = measure.fit_log_line(current, output)
                    axes.semilogx(current, output, "-", color=color, linewidth=1.2,
                                  label=f"{temp} C, {-slope:.1f} mV/dec")
                else:
                    axes.semilogx(current[::4], output[::4], "o", color=color, markersize=4, fillstyle="none")
        axes.plot([], [], "o", color="0.3", fillstyle="none", label="transistors, extracted core")
        _label(axes, "iin (A)", "vout - vcm (mV)", f"{title}, tt, trim 000 (model, lines)")
    _save(figure, target)


SIGNOFF_CURVES = {
    "conformance": conformance,
    "bandwidth": bandwidth,
    "trim": trim,
    "dac_dnl": dac,
    "step": step,
}

if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "signoff":
        print(f"curves: reading the sign-off runs in {sys.argv[2]}", flush=True)
        for name, draw in SIGNOFF_CURVES.items():
            draw(sys.argv[2], Path(sys.argv[3]) / f"{name}.png")
    elif len(sys.argv) == 4 and sys.argv[1] == "temperature":
        temperature(sys.argv[2], sys.argv[3])
    else:
        sys.exit("usage: curves.py signoff SPEC_FOLDER DOC_FOLDER, or curves.py temperature CSV PNG")
