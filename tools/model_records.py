#!/usr/bin/env python3
"""Twilog model records over temperature, trim and input"""
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench as bench  # noqa: E402
from model_bench import BenchError, ROOT, code_name, measure, model_fit  # noqa: E402

RECORDS = ROOT / "build" / "model"
# 27 C is added to the 5 C grid for the datasheet's law at 0, 27 and 70 C
TEMPERATURES = sorted(set(range(0, 71, 5)) | {27})
TRANSISTOR_TEMPERATURES = (0, 27, 70)

# the long sweep in decades above 10 nA: 1 nA to 100 uA
SWEEP_LOW, SWEEP_HIGH = -1.0, 4.0


def trim_deck(env, parameters, vcm):
    # one model instance for each trim code, all on one input sweep
    lines = [bench.header("Twilog model over temperature and trim", env)]
    for code in model_fit.TRIM_CODES:
        card = dict(parameters, trim=code)
        lines.append(bench.model_line(card).replace("twilog_fit", f"twilog_{code_name(code)}", 1))
    lines.append(f"vvcm vcm 0 {vcm:.9g}\nvdecade decade 0 0\n")
    for code in model_fit.TRIM_CODES:
        name = code_name(code)
        lines.append(
            f"binput_{name} 0 in_{name} i='1e-8*pow(10, v(decade))'\n"
            f"csource_{name} in_{name} 0 5p\n"
            f"n_{name} in_{name} out_{name} vcm twilog_{name}\n"
            f"cadc_{name} out_{name} 0 10p\n"
        )
    probes = " ".join(f"v(out_{code_name(code)})-v(vcm)" for code in model_fit.TRIM_CODES)
    lines.append(f".control\npre_osdi {bench.OSDI}\n")
    for temp in TEMPERATURES:
        lines.append(
            f"option temp={temp}\ndc vdecade {bench.FIT_LOW} {bench.FIT_HIGH} {bench.STEP}\n"
            f"let current = 1e-8*10^v(decade)\nwrdata trim_{temp}.txt current {probes}\ndestroy\n"
        )
    lines.append(".endc\n.end\n")
    return "".join(lines)


def flat_deck(env, parameters, vcm):
    # the model in the flat mode at strim 0 over temperature
    card = bench.model_line(dict(parameters, flat=1, strim=0))
    return bench.header("Twilog model over temperature, flat mode", env) + card + (
        f"""vvcm vcm 0 {vcm:.9g}
vdecade decade 0 0
binput 0 iin i='1e-8*pow(10, v(decade))'
csource iin 0 5p
nmodel iin out vcm twilog_fit
cadc out 0 10p
.control
pre_osdi {bench.OSDI}
"""
        + "".join(
            f"option temp={temp}\ndc vdecade {bench.FIT_LOW} {bench.FIT_HIGH} {bench.STEP}\n"
            f"let current = 1e-8*10^v(decade)\nwrdata flat_{temp}.txt current v(out)-v(vcm)\ndestroy\n"
            for temp in TEMPERATURES
        )
        + ".endc\n.end\n"
    )


def law_figures(current, volts, temp, flat=False):
    slope, _ = measure.fit_log_line(current, volts)
    # the flat mode's slope is held to 4 kT/q ln10 at 27 C at every temperature
    return {
        "slope_mv_per_decade": -1e3 * slope,
        "slope_error_pct": measure.slope_error_pct(slope, 27.0 if flat else temp),
        "vout_vcm_1ua_mv": 1e3 * measure.level_at(current, volts, 1e-6),
        "conformance_pct": measure.conformance_pct(current, volts),
    }


def law_rows(source, temp, current, volts):
    return [dict(source=source, temp_c=temp, trim=0, iin_a=f"{point:.6e}", vout_vcm_v=f"{value:.7f}")
            for point, value in zip(current, volts)]


def write_csv(path, columns, rows):
    RECORDS.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row[column] for column in columns])
    print(f"wrote {path}", flush=True)


def number(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def temperature(env, folder):
    parameters, taken = bench.take_parameters(env, folder)
    rows = []
    laws = []

    # model at every temperature and trim code
    bench.run_deck(folder, "trim", trim_deck(env, parameters, taken["vcm"]))
    for temp in TEMPERATURES:
        table = measure.read_table(folder / f"trim_{temp}.txt", len(model_fit.TRIM_CODES) + 2)
        for column, code in enumerate(model_fit.TRIM_CODES, start=2):
            figures = law_figures(table[:, 1], table[:, column], temp)
            rows.append(dict(source="model", temp_c=temp, trim=code, **figures))
            if code == 0 and temp in TRANSISTOR_TEMPERATURES:
                laws += law_rows("model", temp, table[:, 1], table[:, column])
        print(f"model at {temp} C: trim 000 slope error {rows[-4]['slope_error_pct']:+.3f} %", flush=True)

    # transistors at trim 000 for comparison
    for temp in TRANSISTOR_TEMPERATURES:
        stem = f"chain_{temp}"
        bench.run_deck(folder, stem, bench.chain_deck(env, stem=stem, temp=temp))
        table = bench.read_sweep(folder, stem, 3)
        figures = law_figures(table[:, 1], table[:, 2], temp)
        rows.append(dict(source="transistors", temp_c=temp, trim=0, **figures))
        laws += law_rows("transistors", temp, table[:, 1], table[:, 2])
        print(f"transistors at {temp} C: slope error {figures['slope_error_pct']:+.3f} %", flush=True)

    # the flat mode at strim 0, model at every temperature and transistors at three
    bench.run_deck(folder, "flat", flat_deck(env, parameters, taken["vcm"]))
    for temp in TEMPERATURES:
        table = measure.read_table(folder / f"flat_{temp}.txt", 3)
        figures = law_figures(table[:, 1], table[:, 2], temp, flat=True)
        rows.append(dict(source="model_flat", temp_c=temp, trim=0, **figures))
        if temp in TRANSISTOR_TEMPERATURES:
            laws += law_rows("model_flat", temp, table[:, 1], table[:, 2])
        print(f"model, flat mode, at {temp} C: slope {figures['slope_mv_per_decade']:.2f} mV/decade", flush=True)
    for temp in TRANSISTOR_TEMPERATURES:
        stem = f"chain_flat_{temp}"
        bench.run_deck(folder, stem, bench.chain_deck(env, stem=stem, temp=temp, flat=True))
        table = bench.read_sweep(folder, stem, 3)
        figures = law_figures(table[:, 1], table[:, 2], temp, flat=True)
        rows.append(dict(source="transistors_flat", temp_c=temp, trim=0, **figures))
        laws += law_rows("transistors_flat", temp, table[:, 1], table[:, 2])
        print(f"transistors, flat mode, at {temp} C: slope {figures['slope_mv_per_decade']:.2f} mV/decade",
              flush=True)

    columns = ["source", "temp_c", "trim", "slope_mv_per_decade", "slope_error_pct", "vout_vcm_1ua_mv",
               "conformance_pct"]
    for row in rows:
        for key in columns[3:]:
            row[key] = number(row[key], 4)
    write_csv(RECORDS / "model_temperature.csv", columns, rows)
    write_csv(RECORDS / "model_law.csv", ["source", "temp_c", "trim", "iin_a", "vout_vcm_v"], laws)


def sweep(env, folder):
    parameters, taken = bench.take_parameters(env, folder)

    # model from 1 nA to 100 uA, conformance against its line from 10 nA to 10 uA
    bench.run_deck(folder, "model", bench.model_deck(env, parameters, taken["vcm"], SWEEP_LOW, SWEEP_HIGH))
    model = measure.read_table(folder / "model.txt", 3)
    current, model_volts = model[:, 1], model[:, 2]
    inside = (current > 9.9e-9) & (current < 1.01e-5)
    model_error = measure.input_error_pct(current, model_volts, current[inside], model_volts[inside])

    # transistors at the same points; a failed run is recorded, not hidden
    chain_volts = chain_error = None
    status = "ran"
    try:
        bench.run_deck(folder, "chain", bench.chain_deck(env, SWEEP_LOW, SWEEP_HIGH))
        chain = bench.read_sweep(folder, "chain", 3, SWEEP_LOW, SWEEP_HIGH)
        if not np.allclose(chain[:, 1], current, rtol=1e-6):
            raise BenchError("the chain was swept at other currents than the model")
        chain_volts = chain[:, 2]
        chain_error = measure.input_error_pct(current, chain_volts, current[inside], chain_volts[inside])
    except BenchError as error:
        status = f"failed: {error}"
    print(f"transistors: {status}", flush=True)

    rows = []
    for index, point in enumerate(current):
        ran = chain_volts is not None
        rows.append({
            "current_a": f"{point:.6e}",
            "model_vout_vcm_v": f"{model_volts[index]:.7f}",
            "model_conformance_pct": f"{model_error[index]:.4f}",
            "chain_vout_vcm_v": f"{chain_volts[index]:.7f}" if ran else "",
            "chain_conformance_pct": f"{chain_error[index]:.4f}" if ran else "",
            "difference_mv": f"{1e3 * (model_volts[index] - chain_volts[index]):.4f}" if ran else "",
        })
    columns = list(rows[0])
    write_csv(RECORDS / "model_sweep.csv", columns, rows)
    for row in rows:
        print("  ".join(row[column] for column in columns), flush=True)
    if chain_volts is None:
        raise BenchError(f"the transistor sweep {status}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("temperature", "sweep"):
        raise BenchError("usage: model_records.py temperature|sweep")
    env = bench.environment()
    folder = bench.start(env)
    print(f"model records at {env['corner']}, {env['vdd']} V, {env['temp']} C", flush=True)
    if sys.argv[1] == "temperature":
        temperature(env, folder)
    else:
        sweep(env, folder)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"model records: {error}")
