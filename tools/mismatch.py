#!/usr/bin/env python3
"""Twilog mismatch runs and the trim range they need"""
import csv
import math
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from twilog import measure  # noqa: E402

CONFIG = "tools/crossings.toml"
OUT = ROOT / "build/mismatch"
TABLE = ROOT / "doc/mismatch.rst"
BENCHES = ["law_trim", "buffer_offset"]
SAMPLES = 24
# set MISMATCH_JOBS=1 on a shared machine
JOBS = int(os.environ.get("MISMATCH_JOBS", "3"))
TEMP_C = 27.0


def load_rows():
    rows = tomllib.loads((ROOT / CONFIG).read_text())["spec"]
    return [row for row in rows if row.get("samples")]


def run_logged(name, command, out):
    """Run a signoff command, keep its output in out/signoff.log, and return its status, output and time."""
    print(f"{name}: {' '.join(command)}", flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (out / "signoff.log").write_text(log)
    print(log, end="", flush=True)
    return result.returncode, log, seconds


def run():
    command = ["signoff", "sim", "-j", str(JOBS), CONFIG, *BENCHES, "--corner", "tt",
               "--samples", str(SAMPLES), "--out", str(OUT)]
    return run_logged("mismatch", command, OUT)


def read_values(rows):
    values = {row["name"]: {} for row in rows}
    path = OUT / "spec/values.csv"
    if not path.exists():
        return values
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] in values and "sample" in entry["where"]:
                sample = int(entry["where"].split("sample")[1])
                values[entry["row"]][sample] = float(entry["value"])
    return values


def revision():
    """The commit that the run simulated, and whether the tree held changes other than this page."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                             f":!{TABLE.relative_to(ROOT)}"], cwd=ROOT,
                            capture_output=True, text=True)
    if commit.returncode != 0:
        return "a tree outside git"
    changed = " with uncommitted changes" if status.stdout.strip() else ""
    return f"commit {commit.stdout.strip()}{changed}"


def plain(text):
    """Escape the characters that reStructuredText would read as markup."""
    return text.replace("\\", "\\\\").replace("|", "\\|").replace("*", "\\*").replace("`", "\\`")


def statistics(samples):
    array = np.array(list(samples.values()))
    return {"n": array.size, "mean": array.mean(), "sigma": array.std(ddof=1) if array.size > 1 else math.nan,
            "min": array.min(), "max": array.max()}


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def trim_analysis(values):
    """Iref error of each sample, and the codes that bring ±3 sigma back to the intercept."""
    intercept = values["intercept_trim_0"]
    samples = sorted(set(intercept) & set(values["slope_trim_0"]) & set(values["intercept_trim_m4"])
                     & set(values["intercept_trim_p3"]))
    if len(samples) < 2:
        return None
    ideal_mv = 1e3 * measure.ideal_slope_v_per_decade(TEMP_C)
    slope = np.array([ideal_mv * (1 + values["slope_trim_0"][s] / 100) for s in samples])

    # Iref error in decades, from vout - vcm = slope x log10(Iref / Iin) at 1 uA
    decades = np.array([intercept[s] for s in samples]) / slope
    low = np.array([values["intercept_trim_m4"][s] for s in samples]) / slope - decades
    high = np.array([values["intercept_trim_p3"][s] for s in samples]) / slope - decades
    step = (high - low) / 7
    mean, sigma = decades.mean(), decades.std(ddof=1)
    edges = {"-3 sigma": mean - 3 * sigma, "+3 sigma": mean + 3 * sigma}

    # a sample is trimmed to the code nearest its own error
    codes = {label: -round(value / step.mean()) for label, value in edges.items()}
    trimmable = sum(1 for a, b in zip(low + decades, high + decades) if a <= 0 <= b)
    return {
        "samples": len(samples),
        "error_pct": {label: 100 * (10 ** value - 1) for label, value in edges.items()},
        "error_sigma_pct": 100 * (10 ** sigma - 1),
        "codes": codes,
        "step_pct": 100 * (10 ** step.mean() - 1),
        "range_pct": (100 * (10 ** low.mean() - 1), 100 * (10 ** high.mean() - 1)),
        "trimmable": trimmable,
        "covered": -4 <= min(codes.values()) and max(codes.values()) <= 3,
        "left_pct": {"-3 sigma": 100 * (10 ** -(high.mean() + edges["-3 sigma"]) - 1),
                     "+3 sigma": 100 * (10 ** -(low.mean() + edges["+3 sigma"]) - 1)},
    }


def write_table(rows, values, returncode, log, seconds):
    problems = []
    text = [
        "Mismatch",
        "========",
        "",
        "The intercept of the law is set by Iref and by the offsets between the two transdiodes and in the",
        "output buffer A3, so it spreads from die to die and is trimmed on the prober. The figures below come",
        f"from {SAMPLES} fixed-seed mismatch samples at tt (3.3 V, 27 C) of the law on the block harness at trim",
        "codes -4, 000 and +3 (``law_trim``) and of the buffer alone with vlog held at vcm",
        f"(``buffer_offset``). Every block, the log core included, is simulated as its schematic, because",
        f"``{CONFIG}`` gives the core no layout. The run was ``make mismatch`` on {revision()}.",
        "This page is generated by ``tools/mismatch.py``, so edit the script, not the page.",
        "",
        "Statistics",
        "----------",
        "",
        "Sigma is the sample standard deviation. A row with a limit must hold in every sample.",
        "",
    ]
    table = []
    for row in rows:
        samples = values[row["name"]]
        limit = " and ".join(part for part in (f">= {row['min']:g}" if "min" in row else "",
                                              f"<= {row['max']:g}" if "max" in row else "") if part)
        if len(samples) < SAMPLES:
            problems.append(f"{row['name']}: {len(samples)} of {SAMPLES} samples have a value")
        if not samples:
            table.append([row["about"], row.get("unit", ""), limit or "none", "0", "", "", "", ""])
            continue
        stats = statistics(samples)
        outside = [s for s, value in samples.items()
                   if not row.get("min", -math.inf) <= value <= row.get("max", math.inf)]
        if outside:
            problems.append(f"{row['name']} outside {limit} in samples {', '.join(map(str, outside))}")
        table.append([row["about"], row.get("unit", ""), limit or "none", str(stats["n"]),
                      f"{stats['mean']:.4g}", f"{stats['sigma']:.3g}", f"{stats['min']:.4g}", f"{stats['max']:.4g}"])
    text += list_table(["Figure", "Unit", "Limit", "Samples", "Mean", "Sigma", "Min", "Max"], table)

    # trim range
    trim = trim_analysis(values)
    text += ["Trim range", "----------", ""]
    if trim is None:
        problems.append("the trim range could not be derived, too few samples of the law")
        text += ["Too few samples of the law ran to derive the trim range.", ""]
    else:
        low_pct, high_pct = trim["range_pct"]
        text += [
            "Each sample's intercept at trim 000 is read as an error of Iref with the sample's own slope,",
            "because vout - vcm equals the slope times log10(Iref / Iin) at 1 uA. The error therefore also",
            "holds the transdiode and buffer offsets, referred to the input. The trim must bring the mean and",
            "three sigma of that error back to zero, and the nearest code leaves at most half a step. The range",
            "left is the further Iref error, beyond three sigma of mismatch, that the end code can still take up.",
            "",
        ]
        text += list_table(["Quantity", "Value"], [
            ["Intercept error as Iref, sigma", f"{trim['error_sigma_pct']:.1f} %"],
            ["Intercept error as Iref, -3 sigma", f"{trim['error_pct']['-3 sigma']:+.1f} %"],
            ["Intercept error as Iref, +3 sigma", f"{trim['error_pct']['+3 sigma']:+.1f} %"],
            ["Trim step, mean over the samples", f"{trim['step_pct']:.1f} %"],
            ["Trim range, codes -4 to +3", f"{low_pct:+.1f} % to {high_pct:+.1f} %"],
            ["Code that trims the -3 sigma die", f"{trim['codes']['-3 sigma']:+d}"],
            ["Code that trims the +3 sigma die", f"{trim['codes']['+3 sigma']:+d}"],
            ["Range left below the -3 sigma die, code +3", f"{trim['left_pct']['-3 sigma']:+.1f} %"],
            ["Range left above the +3 sigma die, code -4", f"{trim['left_pct']['+3 sigma']:+.1f} %"],
            ["Samples whose intercept lies between codes -4 and +3", f"{trim['trimmable']} of {trim['samples']}"],
        ])
        if trim["covered"]:
            text += ["Codes -4 to +3 cover the mismatch spread at three sigma. The range left must also hold",
                     "the shift of Iref over process and passives at 27 C (see Corner crossings, ``law``).", ""]
        else:
            problems.append("codes -4 to +3 do not cover the intercept spread at three sigma")
            text += ["Codes -4 to +3 do not cover the mismatch spread at three sigma.", ""]

    # per-sample values of the law and the buffer
    names = ["intercept_trim_m4", "intercept_trim_0", "intercept_trim_p3", "conformance_trim_0", "slope_trim_0",
             "buffer_offset"]
    every = sorted(set().union(*(values[name] for name in names)))
    text += ["Samples", "-------", "",
             "Intercepts and the buffer offset are vout - vcm in mV, the conformance and slope error in %.", ""]
    per_sample = [[str(s)] + [f"{values[name][s]:.3f}" if s in values[name] else "failed" for name in names]
                  for s in every]
    text += list_table(["Sample", "Intercept, -4", "Intercept, 000", "Intercept, +3", "Conformance, 000",
                        "Slope error, 000", "Buffer offset"], per_sample)

    # failures and misses
    failed_lines = [line for line in log.splitlines()
                    if line.split(":")[0].split(" ")[0] in BENCHES and "=" not in line.split(":", 1)[-1]]
    if returncode != 0:
        problems.append(f"signoff sim exited {returncode}")
    problems += failed_lines
    text += ["Misses and failures", "-------------------", ""]
    text += [f"- {plain(problem)}" for problem in problems] or ["Every sample ran and every limit held."]
    text += ["", f"The {SAMPLES} samples of both testbenches took {seconds:.0f} s with {JOBS} run{'s' if JOBS > 1 else ''} at a time.", ""]
    TABLE.write_text("\n".join(text))
    return problems, trim


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    rows = load_rows()

    # run the samples
    returncode, log, seconds = run()

    # collect, derive the trim range, write the page
    values = read_values(rows)
    problems, trim = write_table(rows, values, returncode, log, seconds)
    print(f"mismatch: wrote {TABLE.relative_to(ROOT)}")
    if trim:
        print(f"mismatch: Iref error sigma {trim['error_sigma_pct']:.1f} %, ±3 sigma "
              f"{trim['error_pct']['-3 sigma']:+.1f} % to {trim['error_pct']['+3 sigma']:+.1f} %, "
              f"codes {trim['codes']['+3 sigma']:+d} to {trim['codes']['-3 sigma']:+d}")
    for problem in problems:
        print(f"mismatch: {problem}")
    print(f"mismatch: {len(problems)} misses and failures")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
