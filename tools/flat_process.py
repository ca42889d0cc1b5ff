#!/usr/bin/env python3
"""Twilog flat mode over resistor lots"""
import csv
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flat_slope  # noqa: E402
import model_bench as bench  # noqa: E402
from mismatch import list_table, run_logged  # noqa: E402
from model_bench import BenchError, NUMBER, ROOT, measure  # noqa: E402

CONFIG = "tools/flat_process.toml"
OUT = ROOT / "build" / "flat_process"
TABLE = OUT / "flat_process.csv"
PAGE = ROOT / "doc" / "flat_process.rst"

LOTS = range(1, 25)
JOBS = 4
TEMPERATURES = flat_slope.TEMPERATURES
PROBER_TEMP = flat_slope.PROBER_TEMP

# limits of the flat rows, and the kit's typical sheet resistances in ohm per square
SLOPE_LIMIT_PCT = 3.0
SPAN_LIMIT_PCT = 1.0
CODE_ENDS = (flat_slope.CODES[0], flat_slope.CODES[-1])
SHEETS = {"rhigh": 1360.0, "rsil": 7.0, "rppd": 260.0}

COLUMNS = (["lot", "rhigh_ohm_sq", "rsil_ohm_sq", "rppd_ohm_sq", "untrimmed_27c_mv", "untrimmed_error_pct",
            "reading_0_mv", "code"]
           + [f"slope_{temp}c_mv" for temp in TEMPERATURES]
           + [f"error_{temp}c_pct" for temp in TEMPERATURES]
           + ["span_pct", "conformance_pct", "intercept_drift_mv", "failures"])


def lot_header(text, lot):
    """The signoff header at tt with the kit's statistical resistor library, seeded for one lot."""
    library, count = re.subn(r"(cornerRES\.lib\s+)res_typ\s*$", r"\1res_typ_stat", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"the header has {count} lines that load res_typ, expected exactly one")
    seeded, count = re.subn(r"^(\.option\s+.*\bseed=)\d+", rf"\g<1>{lot}", library, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"the header has {count} seed options, expected exactly one")
    return f"* resistor lot {lot}\n" + seeded


def sheet_deck(env):
    lines = [bench.header("Twilog resistor lot, sheet resistances", env)]
    for kind in SHEETS:
        lines.append(f"vsheet_{kind} sheet_{kind} 0 {{rsh_{kind}}}\n")
    lines.append(".control\nop\n")
    lines.extend(f"print v(sheet_{kind})\n" for kind in SHEETS)
    lines.append(".endc\n.end\n")
    return "".join(lines)


def sheets(folder, env):
    output = bench.run_deck(folder, "sheets", sheet_deck(env))
    found = bench.values(output, [f"v(sheet_{kind})" for kind in SHEETS], "sheets")
    drawn = {kind: found[f"v(sheet_{kind})"] for kind in SHEETS}
    print("sheets: " + ", ".join(f"{kind} {value:.4g} ohm/sq ({100 * (value / SHEETS[kind] - 1):+.1f} %)"
                                 for kind, value in drawn.items()), flush=True)
    return drawn


def lot_main():
    """One lot: its sheet resistances, the untrimmed slope, the prober's code and the trimmed law."""
    env = bench.environment()
    folder = env["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    bench.prepare(folder)
    print(f"resistor lot at {env['corner']}, {env['vdd']} V, header {env['header']}", flush=True)

    drawn = sheets(folder, env)
    untrimmed = flat_slope.law(folder, env, 0, (PROBER_TEMP,), "untrimmed")[PROBER_TEMP]["slope"]
    result = flat_slope.trimmed_law(folder, env)

    for kind, value in drawn.items():
        print(f"{kind}_ohm_sq = {value:.6g}")
    print(f"untrimmed_27c_mv = {1e3 * untrimmed:.3f}")
    print(f"untrimmed_error_pct = {measure.slope_error_pct(-untrimmed, PROBER_TEMP):.4f}")
    print(f"reading_0_mv = {1e3 * result['readings'][0]:.3f}")
    print(f"code = {result['code']}")
    for temp in TEMPERATURES:
        print(f"error_{temp}c_pct = {result['errors'][temp]:.4f}")
    flat_slope.print_law(result)


def judge(row):
    """Failures of one lot's figures against the flat rows."""
    failures = []
    for temp in TEMPERATURES:
        error = row[f"error_{temp}c_pct"]
        if not abs(error) <= SLOPE_LIMIT_PCT:
            failures.append(f"slope {error:+.2f} % at {temp} C")
    if not row["span_pct"] <= SPAN_LIMIT_PCT:
        failures.append(f"span {row['span_pct']:.2f} %")
    if row["code"] in CODE_ENDS:
        failures.append(f"code {row['code']:+d} at the end of the range")
    return failures


def run_lot(env, lot):
    folder = env["dir"] / f"lot_{lot:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(lot_header(Path(env["header"]).read_text(), lot))
    lot_env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header))

    start = time.monotonic()
    result = subprocess.run([sys.executable, str(Path(__file__).resolve()), "lot"], cwd=ROOT, env=lot_env,
                            capture_output=True, text=True)
    seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (folder / "lot.log").write_text(log)

    row = {"lot": lot}
    if result.returncode != 0:
        reason = (log.strip().splitlines() or ["no output"])[-1]
        row["failures"] = f"run failed: {reason}"
        print(f"flat process: lot {lot} failed after {seconds:.0f} s: {reason}", flush=True)
        return row
    try:
        found = bench.values(log, [name for name in COLUMNS if name not in ("lot", "failures")], f"lot {lot}")
    except BenchError as error:
        row["failures"] = f"run failed: {error}"
        return row
    row.update(found)
    row["code"] = int(found["code"])
    row["failures"] = "; ".join(judge(row))
    print(f"flat process: lot {lot} in {seconds:.0f} s: untrimmed {row['untrimmed_error_pct']:+.2f} %, "
          f"code {row['code']:+d}, trimmed " + ", ".join(f"{row[f'error_{temp}c_pct']:+.2f}" for temp in TEMPERATURES)
          + f" %, span {row['span_pct']:.2f} %" + (f", FAILED: {row['failures']}" if row["failures"] else ""),
          flush=True)
    return row


def lots_main():
    """Every lot at the configuration's corner, four at a time, into the table."""
    env = bench.environment()
    if env["corner"] != "tt":
        raise BenchError(f"the resistor lots are drawn about typical, not {env['corner']}")
    env["dir"].mkdir(parents=True, exist_ok=True)
    print(f"flat process: {len(LOTS)} resistor lots at {env['corner']}, {JOBS} at a time", flush=True)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        rows = list(pool.map(lambda lot: run_lot(env, lot), LOTS))

    OUT.mkdir(parents=True, exist_ok=True)
    with open(TABLE, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: row.get(name, "") for name in COLUMNS})
    print(f"flat process: wrote {TABLE}", flush=True)

    # check that every seed drew its own lot and that the first lot draws again the same
    drawn = [tuple(row.get(f"{kind}_ohm_sq") for kind in SHEETS) for row in rows if "rhigh_ohm_sq" in row]
    distinct = len(set(drawn)) == len(drawn)
    first = env["dir"] / f"lot_{LOTS[0]:02d}"
    again = first / "repeat"
    again.mkdir(exist_ok=True)
    bench.prepare(again)
    repeat_env = dict(env, dir=again, header=str(first / "header.spice"))
    repeated = sheets(again, repeat_env) == sheets(first, dict(env, dir=first, header=str(first / "header.spice")))
    print(f"flat process: {len(set(drawn))} distinct draws of {len(drawn)}, lot {LOTS[0]} "
          f"{'draws the same again' if repeated else 'drew differently a second time'}", flush=True)

    failed_runs = [row["lot"] for row in rows if row["failures"].startswith("run failed")]
    netlist = Path(env["netlist"]).read_text()
    print(f"lots_failed = {sum(1 for row in rows if row['failures'])}")
    print(f"runs_failed = {len(failed_runs)}")
    print(f"draws_distinct = {int(distinct)}")
    print(f"draw_repeats = {int(repeated)}")
    print(f"core_extracted = {int('* logcore, extracted' in netlist)}")
    if not distinct or not repeated:
        raise BenchError("the seeds do not draw one repeatable lot each")
    if failed_runs:
        raise BenchError(f"the runs of lots {', '.join(map(str, failed_runs))} failed")


def read_table():
    if not TABLE.is_file():
        return []
    rows = []
    with open(TABLE, newline="") as handle:
        for entry in csv.DictReader(handle):
            row = {"lot": int(entry["lot"]), "failures": entry["failures"]}
            for name in COLUMNS[1:-1]:
                row[name] = float(entry[name]) if entry[name] else None
            rows.append(row)
    return rows


def spread(values):
    values = [value for value in values if value is not None]
    if len(values) < 2:
        return ["", "", "", ""]
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return [f"{mean:+.2f}", f"{sigma:.2f}", f"{min(values):+.2f}", f"{max(values):+.2f}"]


def write_page(rows, run_log, returncode, seconds):
    by_lot = {row["lot"]: row for row in rows}
    problems = []
    if returncode != 0:
        problems.append(f"signoff sim exited {returncode}")
    for lot in LOTS:
        row = by_lot.get(lot)
        if row is None:
            problems.append(f"lot {lot}: no result")
        elif row["failures"]:
            problems.append(f"lot {lot}: {row['failures']}")
    figures = dict(re.findall(r"\b(\w+)=(\S+?)(?:,|$)", next(
        (line for line in run_log.splitlines() if line.startswith("flat_process tt: ")), "")))
    if figures.get("core_extracted") == "1":
        netlist = "log core extracted from its layout and the other blocks as schematics"
    elif figures.get("core_extracted") == "0":
        netlist = "schematic of every block"
    else:
        netlist = "netlist that the run did not report"
        problems.append("the run did not report which netlist of the log core it used")
    if figures.get("draws_distinct") != "1" or figures.get("draw_repeats") != "1":
        problems.append("the seeds were not shown to draw one repeatable lot each")

    text = [
        "Resistor lots in the flat mode",
        "==============================",
        "",
        "The flat mode's slope is set by the ratio of the rhigh and rppd feedback string Rf' to the rsil",
        "string Rg', so it moves with the lot-to-lot spread of the two kinds' sheet resistances. The kit's",
        "statistical resistor library (``res_typ_stat``) draws rhigh, rsil and rppd on their own (8.3 %,",
        "4.7 % and 3.3 %, one sigma), once for every deck, from the deck's ``seed`` option. The same seed",
        "draws the same lot again and across alterparam and reset, every resistor of a kind shares the",
        "draw, and each run checks that its seeds drew distinct lots and that the first lot draws again the same.",
        "",
        f"The figures below come from {len(LOTS)} lots, seeds {LOTS[0]} to {LOTS[-1]}, at tt (3.3 V) with the",
        "MOS and npn models at typical and no mismatch. Each lot is run on the whole circuit, with the",
        f"{netlist} (``make flat_process``). The untrimmed slope is the law's fit from 10 nA to 10 uA at",
        "27 C and strim 0. The code is the one that the prober's procedure picks at 27 C, and the trimmed",
        "slopes are fitted with that code at 0, 27 and 70 C, as in the ``flat_slope`` testbench. Errors are",
        "against 238.22 mV per decade. This page is generated by ``tools/flat_process.py``, so edit the",
        "script, not the page.",
        "",
        "A lot fails when a trimmed slope is outside ±3 %, when the span of the three slopes is over 1 %,",
        f"or when the prober picks code {CODE_ENDS[0]} or {CODE_ENDS[1]}, the ends of the trim range.",
        "",
        "Summary",
        "-------",
        "",
    ]
    summary = [["Untrimmed slope error at 27 C", *spread([row["untrimmed_error_pct"] for row in rows]), "%"],
               ["Code picked", *spread([row["code"] for row in rows]), ""]]
    summary[1][3:5] = [f"{int(float(value)):+d}" if value else "" for value in summary[1][3:5]]
    for temp in TEMPERATURES:
        summary.append([f"Trimmed slope error at {temp} C", *spread([row[f"error_{temp}c_pct"] for row in rows]), "%"])
    summary.append(["Span over 0 C to 70 C", *spread([row["span_pct"] for row in rows]), "%"])
    text += list_table(["Figure", "Mean", "Sigma", "Least", "Greatest", "Unit"], summary)

    text += ["Lots", "----", "",
             "Sheet resistances are in ohm per square, slope errors and the span in percent.", ""]
    table = []
    for lot in LOTS:
        row = by_lot.get(lot, {"lot": lot, "failures": "no result"})

        def cell(name, form):
            value = row.get(name)
            return "failed" if value is None else format(value, form)

        table.append([str(lot), cell("rhigh_ohm_sq", ".0f"), cell("rsil_ohm_sq", ".3f"), cell("rppd_ohm_sq", ".1f"),
                      cell("untrimmed_error_pct", "+.2f"), cell("code", "+.0f"),
                      *[cell(f"error_{temp}c_pct", "+.2f") for temp in TEMPERATURES], cell("span_pct", ".2f"),
                      row["failures"] or "none"])
    text += list_table(["Lot", "rhigh", "rsil", "rppd", "Untrimmed, 27 C", "Code",
                        *[f"Trimmed, {temp} C" for temp in TEMPERATURES], "Span", "Failures"], table)

    text += ["Failures", "--------", ""]
    text += [f"- {problem}" for problem in problems] or ["Every lot ran and held its limits."]
    text += ["", f"The {len(LOTS)} lots took {seconds:.0f} s with {JOBS} runs at a time.", ""]
    PAGE.write_text("\n".join(text))
    return problems


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    if TABLE.exists():
        TABLE.unlink()

    # run every lot through signoff
    command = ["signoff", "sim", "-j", "1", CONFIG, "flat_process", "--corner", "tt", "--out", str(OUT / "run")]
    status, log, seconds = run_logged("flat process", command, OUT)

    # write the page and list the failures
    problems = write_page(read_table(), log, status, seconds)
    print(f"flat process: wrote {PAGE.relative_to(ROOT)}")
    for problem in problems:
        print(f"flat process: {problem}")
    print(f"flat process: {len(problems)} failures")
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["lot"]:
            lot_main()
        elif sys.argv[1:] == ["lots"]:
            lots_main()
        elif not sys.argv[1:]:
            sys.exit(main())
        else:
            sys.exit("usage: flat_process.py [lot | lots]")
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"flat process: {error}")
