#!/usr/bin/env python3
"""Characteristics tables from a sign-off run"""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results: written by tools/datasheet.py, do not edit by hand -->"
END = "<!-- end of results -->"

EXTRACTED = "extracted core"
LOGIC = "RTL and gate netlist in Icarus"
ROUTED = "routed layout in OpenSTA"
CHECKED = "routed layout in OpenROAD"
MODEL = "model against extracted core"
BUFFER = "outbuf schematic alone"

# row, parameter, condition, bench, source
DATASHEET = [
    ("conformance", "Log conformance, input-referred", "10 nA to 10 uA, trim 000", "law", EXTRACTED),
    ("slope", "Slope error against 4 kT/q ln10", "27 C at each process and supply", "law", EXTRACTED),
    ("chain_slope", "Slope error at the part's temperature", "0, 27 and 70 C corners", "chain", EXTRACTED),
    ("conformance_1na", "Conformance at 1 nA (stretch)", "27 C", "law", EXTRACTED),
    ("conformance_trim_m4", "Log conformance at trim -4", "10 nA to 10 uA", "law_trim", EXTRACTED),
    ("conformance_trim_p3", "Log conformance at trim +3", "10 nA to 10 uA", "law_trim", EXTRACTED),
    ("function_corners", "Whole chain, settled levels", "10 nA to 10 uA through 5 pF", "chain", EXTRACTED),
    ("chain_intercept", "vout - vcm at 1 uA, untrimmed", "trim 000", "chain", EXTRACTED),
    ("bandwidth", "-3 dB bandwidth", "10 nA, 5 pF source", "bandwidth", EXTRACTED),
    ("ringing_vlog", "vlog overshoot after a 10 % step", "10 nA up, 10 uA down", "ringing", EXTRACTED),
    ("pm_log", "Log loop phase margin", "10 uA, trim -4, 000, +3", "loop_log", EXTRACTED),
    ("pm_overload", "Log loop phase margin above the range", "20, 50 and 100 uA", "loop_overload", EXTRACTED),
    ("sink_overshoot", "Overload sink gate overshoot", "10 % step at 50 and 100 uA", "sink_step", EXTRACTED),
    ("pm_reference", "Reference loop phase margin", "10 nA and 10 uA", "loop_reference", EXTRACTED),
    ("pm_buffer", "Output buffer phase margin", "10 pF load", "loop_buffer", EXTRACTED),
    ("pm_vcm", "vcm buffer phase margin", "10 pF on the pin", "loop_vcm", EXTRACTED),
    ("clamp_ratio", "Clamp sense over sink current", "10 nA, trim -4, 000, +3", "clamp", EXTRACTED),
    ("clamp_ratio_spread", "Clamp ratio, 3 sigma", "24 mismatch samples", "clamp", EXTRACTED),
    ("npn_vce", "Largest npn Vce", "ramp, overload, reversed input, mode changes", "stress", EXTRACTED),
    ("startup", "Bias start-up", "10 us supply ramp", "startup", EXTRACTED),
    ("supply_current", "Supply current", "test mode off", "idle", EXTRACTED),
    ("idle_live", "Iref during the supply current reading", "cold ramp, 1 uA in", "idle", EXTRACTED),
    ("trim_step_min", "Smallest trim step at vout - vcm", "1 uA forced", "trim", EXTRACTED),
    ("trim_step_max", "Largest trim step at vout - vcm", "1 uA forced", "trim", EXTRACTED),
    ("trimmable", "Trim spans the intercept (stretch)", "24 mismatch samples", "trim", EXTRACTED),
    ("function_typical", "Whole chain in test mode, conformance", "both DAC ranges, trim -4, 000, +3", "selftest",
     EXTRACTED),
    ("selftest_slope", "Test mode slope error", "against the nominal DAC currents", "selftest", EXTRACTED),
    ("selftest_intercept", "Test mode vtest - vcm at 1 uA", "trim 000", "selftest", EXTRACTED),
    ("dnl_low", "DAC DNL, 10 nA range", "24 mismatch samples", "dac", EXTRACTED),
    ("dnl_high", "DAC DNL, 320 nA range", "24 mismatch samples", "dac", EXTRACTED),
    ("model_agreement", "Model against transistors", "vout - vcm, 10 nA to 10 uA", "model", MODEL),
    ("flat_slope", "Flat mode, slope error against 238.22 mV/decade", "0, 27 and 70 C, prober's code",
     "flat_slope", EXTRACTED),
    ("flat_span", "Flat mode, slope span over 0 to 70 C", "prober's code", "flat_slope", EXTRACTED),
    ("flat_conformance", "Flat mode, log conformance", "10 nA to 10 uA, 0, 27 and 70 C", "flat_slope",
     EXTRACTED),
    ("flat_slope_spread", "Flat mode, trimmed slope, 3 sigma", "24 mismatch samples, 27 C", "flat_slope",
     EXTRACTED),
    ("flat_intercept_drift", "Flat mode, vout - vcm drift at 1 uA (stretch)", "70 C less 0 C", "flat_slope",
     EXTRACTED),
    ("flat_gain_span", "Flat gain against G(T)", "code found at 27 C, read at 0 and 70 C", "flat_gain", BUFFER),
    ("flat_bandwidth", "Flat mode, -3 dB bandwidth", "10 nA, 5 pF source", "bandwidth_flat", EXTRACTED),
    ("pm_buffer_flat", "Flat mode, output buffer phase margin", "strim -16 and +15, 10 pF", "loop_buffer_flat",
     EXTRACTED),
    ("flat_settle", "Flat mode, settling after a mode or trim change", "10 nA and 10 uA", "flat_settle",
     EXTRACTED),
    ("supply_current_flat", "Flat mode, supply current", "test mode off, 1 uA in", "idle_flat", EXTRACTED),
    ("npn_vce_flat", "Flat mode, largest npn Vce", "ramp, stepped overload, zero and -1 uA",
     "stress_flat", EXTRACTED),
    ("npn_vce_fast_step", "Largest npn Vce after a fast overload", "1 uA to 100 uA in 1 us", "stress_flat",
     EXTRACTED),
    ("flat_swing", "Flat mode, buffer gain with the core clamped", "zero and -1 uA", "stress_flat", EXTRACTED),
    ("model_agreement_flat", "Flat mode, model against transistors", "strim 0, 10 nA to 10 uA", "model", MODEL),
    ("logic_bench", "Logic bench failures", "every input, reset test", "logic", LOGIC),
    ("logic_unknown", "Unknown outputs after reset", "", "logic", LOGIC),
    ("flow_violations", "Logic DRC, antenna and routing violations", "stock OpenROAD flow", "flow", CHECKED),
    ("flow_slack_slow", "Logic setup slack", "slow corner, 5 % derate", "flow", ROUTED),
    ("flow_slack_fast", "Logic hold slack", "fast corner, 5 % derate", "flow", ROUTED),
]


def load_rows(*configs):
    """Every [[spec]] row of the configurations and the files they include, by name."""
    rows = {}
    for config in configs:
        text = tomllib.loads((ROOT / config).read_text())
        included = tomllib.loads((ROOT / text["include"]).read_text()) if "include" in text else {}
        for row in included.get("spec", []) + text.get("spec", []):
            rows[row["name"]] = row
    return rows


def load_values(path):
    """Values of a run's values.csv, by row, as (where, value) pairs."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["value"] == "":
                continue
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


def number(value):
    return f"{value:.4g}"


def margin(row, value):
    """Distance of a value from its nearer limit, negative when it is outside."""
    return min(row.get("max", float("inf")) - value, value - row.get("min", float("-inf")))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"{number(row['min'])}{unit} min"
    return f"{number(row['max'])}{unit} max"


def spread(row, pairs):
    """Least, typical and greatest value of a row, and where the worst stands."""
    unit = f" {row['unit']}" if row.get("unit") else ""
    values = [value for _, value in pairs]
    if row.get("statistic") == "3sigma":
        return f"{number(min(values))}{unit}", "", f"{number(max(values))}{unit}", "tt, mean ± 3 sigma"
    samples = [value for where, value in pairs if "sample" in where]
    typical = [value for where, value in pairs if where.split()[0] == "tt" and "sample" not in where]
    if samples:
        typical_text = f"{number(sum(samples) / len(samples))}{unit} (mean)"
    elif typical:
        typical_text = f"{number(typical[0])}{unit}"
    else:
        typical_text = ""
    corners = sorted({re.sub(r" sample \d+", "", where).split()[0] for where, _ in pairs})
    if len(values) == 1:
        return "", typical_text or f"{number(values[0])}{unit}", "", ", ".join(corners)
    return f"{number(min(values))}{unit}", typical_text, f"{number(max(values))}{unit}", ", ".join(corners)


def rst_table(rows, values, run):
    lines = [
        ".. This table is written by tools/datasheet.py from a sign-off run's spec/values.csv. Do not edit it.",
        "",
        f"Figures from {run}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    header = ("Parameter", "Condition", "Min", "Typ", "Max", "Limit", "Corners", "Testbench, netlist")
    lines += [f"   {'*' if index == 0 else ' '} - {name}" for index, name in enumerate(header)]
    for name, parameter, condition, bench, source in DATASHEET:
        row = rows[name]
        if name not in values:
            least, typical, greatest, corners = "", "not measured", "", ""
        else:
            least, typical, greatest, corners = spread(row, values[name])
        cells = (parameter, condition, least, typical, greatest, limit_text(row), corners, f"``{bench}``, {source}")
        lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(cells)]
    return "\n".join(lines) + "\n"


def markdown_table(rows, values, run):
    lines = [
        BEGIN,
        "",
        f"Figures from {run}. The worst value over the corners and samples is shown, with where it occurs.",
        "",
        "| Row | Limit | Worst | Where | Testbench | Netlist |",
        "|---|---|---|---|---|---|",
    ]
    for name, row in rows.items():
        bench = row["figure"].split(".")[0]
        own = f"extracted {row['cell']}, other blocks as schematics" if row.get("cell") else EXTRACTED
        source = next((entry[4] for entry in DATASHEET if entry[0] == name), own)
        if name not in values:
            worst, where = "not measured", ""
        else:
            pairs = values[name]
            where, worst = min(pairs, key=lambda pair: margin(row, pair[1]))
            unit = f" {row['unit']}" if row.get("unit") else ""
            worst = f"{number(worst)}{unit}"
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| `{name}`{stretch} | {limit_text(row)} | {worst} | {where} | `{bench}` | {source} |")
    lines += ["", END]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+", help="spec/values.csv of every configuration's sign-off run")
    parser.add_argument("--run", required=True, help="words that name the run, for the tables' captions")
    parser.add_argument("--rst", default="doc/characteristics.rst")
    parser.add_argument("--readme", default="README.md")
    arguments = parser.parse_args()

    configs = sorted(path.relative_to(ROOT) for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    configs.sort(key=lambda path: path.name != "twilog.toml")
    rows = load_rows(*configs)
    values = {}
    for path in arguments.values:
        print(f"datasheet: reading {path}", flush=True)
        values.update(load_values(path))
    missing = [name for name, *_ in DATASHEET if name not in rows]
    if missing:
        sys.exit(f"datasheet: rows not in the configurations: {', '.join(missing)}")

    (ROOT / arguments.rst).write_text(rst_table(rows, values, arguments.run))
    print(f"datasheet: wrote {arguments.rst}", flush=True)

    readme = (ROOT / arguments.readme).read_text()
    if BEGIN not in readme or END not in readme:
        sys.exit(f"datasheet: {arguments.readme} has no results markers")
    head, rest = readme.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    (ROOT / arguments.readme).write_text(head + markdown_table(rows, values, arguments.run) + tail)
    print(f"datasheet: wrote the results table of {arguments.readme}", flush=True)


if __name__ == "__main__":
    main()
