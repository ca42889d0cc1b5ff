#!/usr/bin/env python3
"""Twilog corner crossings"""
import csv
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tools/crossings.toml"
CROSSING_LIMITS = ROOT / "tools/crossings.limits.toml"
SPEC_LIMITS = ROOT / "signoff/twilog.limits.toml"
PROJECT_ROWS = ROOT / "signoff/twilog.toml"
OUT = ROOT / "build/crossings"
TABLE = ROOT / "doc/crossings.rst"

BENCHES = [
    "opamp_open", "opamp_follower", "bias_dc", "bias_trim", "bias_startup", "testdac_dc", "lvlshift_tran",
    "loop_log", "loop_reference", "loop_buffer", "loop_vcm", "law",
    "flat_gain", "loop_buffer_flat", "flat_slope", "bandwidth_flat",
]

# block figures held to the specification row that states the same quantity
BORROWED = {
    "opamp_open.pm_deg": "pm_buffer",
    "bias_startup.time_us": "startup",
    "bias_dc.vce_max_v": "npn_vce",
    "bias_startup.vce_max_v": "npn_vce",
    "testdac_dc.dnl_low_lsb": "dnl_low",
    "testdac_dc.dnl_high_lsb": "dnl_high",
}

FIGURE = re.compile(r"^\w+=\S+$")
HIDDEN = re.compile(r" and (\d+) more$")


def load_crossings():
    corners = tomllib.loads(CROSSING_LIMITS.read_text())["corner"]
    return [corner for corner in corners if corner["name"] != "tt"]


def load_limits():
    rows = tomllib.loads(SPEC_LIMITS.read_text())["spec"]

    # add the project's own rows, the flat mode's among them, but not the statistics over samples
    rows += [row for row in tomllib.loads(PROJECT_ROWS.read_text()).get("spec", []) if "samples" not in row]
    by_name = {row["name"]: row for row in rows}
    limits = {row["figure"]: row for row in rows}
    for figure, name in BORROWED.items():
        limits[figure] = by_name[name]
    return limits


def parse_line(text):
    """Split a result line into figures and the count that signoff left off, or None for a failure message."""
    # signoff shows the first figures of a long line and ends it with "and N more"
    hidden = HIDDEN.search(text)
    if hidden:
        text = text[:hidden.start()]
    figures = {}
    for item in text.split(", "):
        if not FIGURE.match(item):
            return None
        name, value = item.split("=", 1)
        figures[name] = value
    return figures, int(hidden.group(1)) if hidden else 0


def run_one(bench, corner):
    out = OUT / bench / corner
    command = ["signoff", "sim", "-j", "1", CONFIG, bench, "--corner", corner, "--out", str(out)]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (OUT / bench).mkdir(parents=True, exist_ok=True)
    (OUT / bench / f"{corner}.log").write_text(log)

    # find the bench's own line among signoff's output
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in log.splitlines() if line.startswith(prefix)]
    if not lines:
        tail = " ".join(log.strip().splitlines()[-2:]) or "no output"
        return {}, 0, f"no result from signoff (exit {result.returncode}): {tail}", seconds
    parsed = parse_line(lines[0])
    if parsed is None:
        return {}, 0, lines[0], seconds
    figures, hidden = parsed
    if result.returncode != 0:
        return figures, hidden, f"signoff exited {result.returncode}", seconds
    return figures, hidden, None, seconds


def judge(figure, value, corner, limits):
    """Return (limit text, verdict), where verdict is 'met', 'missed', 'stretch missed' or ''."""
    row = limits.get(figure)
    if row is None:
        return "", ""
    bounds = []
    if "min" in row:
        bounds.append(f">= {row['min']:g}")
    if "max" in row:
        bounds.append(f"<= {row['max']:g}")
    text = " and ".join(bounds)
    temps = row.get("at", {}).get("temp")
    if temps is not None:
        temps = temps if isinstance(temps, list) else [temps]
        text += f" at {', '.join(f'{temp:g}' for temp in temps)} C"
        if corner["temp"] not in temps:
            return text, "not judged"
    # a figure printed more than once reads as its least and greatest value (a..b)
    try:
        numbers = [float(part) for part in value.split("..")]
    except ValueError:
        return text, "missed"
    inside = all(math.isfinite(number) and row.get("min", -math.inf) <= number <= row.get("max", math.inf)
                 for number in numbers)
    if inside:
        return text, "met"
    return text, "stretch missed" if row.get("stretch") else "missed"


def plain(text):
    """Escape the characters that reStructuredText would read as markup."""
    return text.replace("\\", "\\\\").replace("|", "\\|").replace("*", "\\*").replace("`", "\\`")


def describe(corner):
    passives = corner.get("res", "typ")
    return (f"{corner['process']}, {corner['vdd']:.1f} V, {corner['temp']:g} C, passives and npn {passives}, "
            f"vddd {corner['params']['vddd']:g} V")


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def write_table(crossings, results, limits):
    names = [corner["name"] for corner in crossings]
    misses, failures = [], []
    text = [
        "Corner crossings",
        "================",
        "",
        "The locked corners move process, supply, temperature and passives together. The crossings below pair",
        "the ends of each range the other way, one run of each block testbench, each loop testbench and the law",
        "testbench at trim code 000, and of the flat mode's testbenches. Every block, the log core included, is",
        "simulated from its schematic. This page is generated by ``tools/crossings.py`` (``make crossings``), so",
        "edit the script, not the page.",
        "",
        "A figure is judged where the specification or the project has a row for it. Block figures are held to",
        "the row that states the same quantity: the op-amp's own phase margin to the output buffer's 45 deg, the",
        "bias start-up and its npn Vce to the start-up and Vce rows, and the DAC's systematic DNL to the DNL rows.",
        "The start-up and DNL rows are stated at slow and at typical only, so a miss elsewhere is outside the",
        "specification's own condition. The slope and the 1 nA conformance are judged at 27 C only.",
        "",
        "The flat testbenches are the sign-off ones. ``flat_gain`` picks the slope code at 27 C with the",
        "crossing's process, supply and passives and holds the buffer's gain at 0 C and 70 C with that code.",
        "``flat_slope`` runs the prober's procedure at 27 C and then the law at 0, 27 and 70 C, whatever the",
        "crossing's own temperature, so its slope, span and conformance are judged at every crossing. The",
        "intercept drift row is a stretch row stated at typical.",
        "",
        "Crossings",
        "---------",
        "",
    ]
    text += list_table(["Crossing", "Conditions"], [[name, describe(corner)] for name, corner in
                                                    zip(names, crossings)])

    text += ["Results", "-------", "",
             "Each cell holds the figure as the testbench prints it. A missed limit is marked **missed**.", ""]
    csv_rows = []
    for bench in BENCHES:
        text += [f"``{bench}``", "~" * (len(bench) + 4), ""]
        order = []
        for name in names:
            for figure in results[bench][name]["figures"]:
                if figure not in order:
                    order.append(figure)
        rows = []
        for figure in order:
            key = f"{bench}.{figure}"
            limit_text = ""
            cells = []
            for name, corner in zip(names, crossings):
                value = results[bench][name]["figures"].get(figure)
                if value is None:
                    cells.append("failed")
                    continue
                limit_text, verdict = judge(key, value, corner, limits)
                csv_rows.append([bench, figure, name, value, limit_text, verdict])
                if verdict.endswith("missed"):
                    misses.append(f"{key} at {name}: {value}, limit {limit_text}"
                                  + (" (stretch)" if verdict.startswith("stretch") else ""))
                    cells.append(f"**{value}** {verdict}")
                else:
                    cells.append(value)
            rows.append([f"``{figure}``", limit_text or "none"] + cells)
        status = []
        for name in names:
            entry = results[bench][name]
            # a judged figure that signoff left off the line cannot be judged
            unread = [figure for figure in limits if figure.startswith(f"{bench}.")
                      and figure.split(".", 1)[1] not in entry["figures"]]
            if entry["hidden"] and unread:
                failures.append(f"{bench} at {name}: {', '.join(unread)} left off signoff's line")
            if entry["error"]:
                failures.append(f"{bench} at {name}: {entry['error']}")
                csv_rows.append([bench, "", name, "", "", f"failed: {entry['error']}"])
            state = "failed" if entry["error"] else f"ran in {entry['seconds']:.0f} s"
            if entry["hidden"]:
                state += f", {entry['hidden']} more figures not shown by signoff"
            status.append(state)
        rows.append(["run", "none"] + status)
        text += list_table(["Figure", "Limit"] + names, rows)

    text += ["Misses", "------", ""]
    text += [f"- {plain(miss)}" for miss in misses] or ["No figure missed its limit."]
    text += ["", "Failed runs", "-----------", ""]
    text += [f"- {plain(failure)}" for failure in failures] or ["Every run completed."]
    TABLE.write_text("\n".join(text) + "\n")

    with open(OUT / "crossings.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "figure", "crossing", "value", "limit", "verdict"])
        writer.writerows(csv_rows)
    return misses, failures


def main():
    crossings = load_crossings()
    limits = load_limits()
    OUT.mkdir(parents=True, exist_ok=True)

    # run every bench at every crossing, one run at a time
    results = {}
    total = len(BENCHES) * len(crossings)
    count = 0
    for bench in BENCHES:
        results[bench] = {}
        for corner in crossings:
            count += 1
            figures, hidden, error, seconds = run_one(bench, corner["name"])
            results[bench][corner["name"]] = {"figures": figures, "hidden": hidden, "error": error,
                                              "seconds": seconds}
            state = f"failed: {error}" if error else f"{len(figures)} figures"
            print(f"crossings: [{count}/{total}] {bench} at {corner['name']}: {state} ({seconds:.0f} s)",
                  flush=True)

    # write the table and list what missed
    misses, failures = write_table(crossings, results, limits)
    print(f"crossings: wrote {TABLE} and {OUT / 'crossings.csv'}")
    for miss in misses:
        print(f"crossings: missed {miss}")
    for failure in failures:
        print(f"crossings: failed {failure}")
    print(f"crossings: {len(misses)} misses, {len(failures)} failed runs")
    gating = [miss for miss in misses if not miss.endswith("(stretch)")]
    return 1 if gating or failures else 0


if __name__ == "__main__":
    sys.exit(main())
