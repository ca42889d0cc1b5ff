#!/usr/bin/env python3
"""Twilog flat-mode slope trim and slope over temperature"""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench as bench  # noqa: E402
from model_bench import BenchError, ROOT, measure  # noqa: E402

PROBER_TEMP = 27
TEMPERATURES = (0, 27, 70)
TARGET_V_PER_DECADE = measure.ideal_slope_v_per_decade(PROBER_TEMP)

# DAC codes of the prober's two readings: 31 on the 320 nA range, then 10 on the 10 nA range
HIGH_A, LOW_A = 31 * 320e-9, 10 * 10e-9
HIGH_END, LOW_END = 150e-6, 210e-6
WINDOW = 10e-6
SETTLED_V = 0.1e-3

# nominal network of the datasheet's trim table: Rf'/Rg' at code 0, and one code's share of it
RATIO_0 = 2.909
STEP = 0.0162
CODES = range(-16, 16)


def nominal_gain(code):
    return 1.0 + RATIO_0 * (1.0 + STEP * code)


def next_code(code, slope):
    # the code whose nominal gain brings the reading to the target, from the reading at `code`
    wanted = nominal_gain(code) * TARGET_V_PER_DECADE / slope
    chosen = round((wanted - 1.0) / (RATIO_0 * STEP) - 1.0 / STEP)
    return int(min(max(chosen, CODES[0]), CODES[-1]))


def prober_deck(env, code, guesses):
    return bench.header("Twilog flat mode, prober reading", env) + (
        f""".include {ROOT}/benches/dut.inc
.include {ROOT}/benches/supplies.inc
.include {ROOT}/benches/nodeset.inc
{bench.flat_guesses(code)}{guesses}
* The reading starts from the operating point in the normal mode at 1 uA with the flat mode on, where the
* guesses were taken; test mode comes on and the forced current goes at 1 us, which leaves the sensor pin
* open as on the prober. A power-up from zero with uic stopped with a time step too small in the bias core
* at the crossings ss_bcs (20 us ramp) and ff_wcs (10 us ramp); start-up has its own testbench. With the
* supplies static, ngspice's own charge tolerance and a current tolerance of 1 pA serve, as in trim and dac.
.param level=1u trim_in=0
vwave_test w_test 0 dc 0 pwl(0 0 1u 0 1.001u 1)
vwave_flat w_flat 0 1
vwave_strim w_strim 0 {code}
vwave_trim w_trim 0 0
vwave_range w_range 0 pwl(0 1 {HIGH_END:.9g} 1 {HIGH_END + 1e-9:.9g} 0)
vwave_code w_code 0 pwl(0 31 {HIGH_END:.9g} 31 {HIGH_END + 1e-9:.9g} 10)
.include {ROOT}/benches/pin_drive.inc
iinput 0 iin dc {{level}} pwl(0 {{level}} 1u {{level}} 1.001u 0)

.control
option temp={PROBER_TEMP} chgtol=1e-14 abstol=1e-12
save v(vtest) v(vcm)
tran 1u {LOW_END:.9g}
let reading = v(vtest) - v(vcm)
wrdata prober.txt reading
.endc
.end
"""
    )


def prober_slope(folder, env, code):
    # the operating point's guesses at the prober's temperature, walked from the corner's where they differ
    guesses = bench.walked_guesses(folder, env, PROBER_TEMP, flat=True, code=code)
    bench.run_deck(folder, f"prober_{bench.code_name(code)}", prober_deck(env, code, guesses))
    table = measure.read_table(folder / "prober.txt", 2)
    time, reading = table[:, 0], table[:, 1]

    # each reading over the last 10 us of its slot, which must have stopped moving
    levels = []
    for end in (HIGH_END, LOW_END):
        level = measure.settled_value(time, reading, end - WINDOW, end)
        earlier = measure.settled_value(time, reading, end - 2 * WINDOW, end - WINDOW)
        if abs(level - earlier) > SETTLED_V:
            raise BenchError(f"prober reading at code {code} still moved {1e3 * (level - earlier):.3f} mV "
                             f"in the slot ending at {1e6 * end:.0f} us")
        levels.append(level)
    slope = (levels[1] - levels[0]) / math.log10(HIGH_A / LOW_A)
    print(f"prober: strim {code:+d}: {1e3 * slope:.2f} mV/decade", flush=True)
    return slope


def law_deck(env, code, temp, stem, guesses):
    return bench.chain_deck(env, stem=stem, temp=[temp], flat=True, code=code, guesses=guesses).replace(
        "model bench, whole chain on transistors", "flat mode, law over temperature", 1)


def prober_procedure(folder, env):
    """Read at code 0, trim from the nominal table, read again and correct once."""
    code = 0
    slope = prober_slope(folder, env, code)
    readings = {code: slope}
    for _ in range(2):
        chosen = next_code(code, slope)
        if chosen == code:
            break
        code = chosen
        slope = prober_slope(folder, env, code)
        readings[code] = slope
    print(f"prober: strim {code:+d} picked, {100 * (slope / TARGET_V_PER_DECADE - 1):+.2f} % at the test pin",
          flush=True)
    return code, readings


def law(folder, env, code, temperatures=TEMPERATURES, stem="law"):
    """Slope, conformance and level at 1 uA of vout - vcm at each temperature, flat mode at `code`."""
    figures = {}
    for temp in temperatures:
        # one deck a temperature, each from its own guesses walked from the corner's temperature
        guesses = bench.walked_guesses(folder, env, temp, flat=True, code=code)
        bench.run_deck(folder, f"{stem}_{temp}", law_deck(env, code, temp, stem, guesses))
        table = bench.read_sweep(folder, f"{stem}_{temp}", 3)
        current, volts = table[:, 1], table[:, 2]
        fitted, _ = measure.fit_log_line(current, volts)
        figures[temp] = {
            "slope": -fitted,
            "conformance": measure.conformance_pct(current, volts),
            "level": measure.level_at(current, volts, 1e-6),
        }
        print(f"{stem} at {temp} C: {1e3 * figures[temp]['slope']:.2f} mV/decade, "
              f"conformance {figures[temp]['conformance']:.3f} %, "
              f"vout - vcm at 1 uA {1e3 * figures[temp]['level']:.2f} mV", flush=True)
    return figures


def trimmed_law(folder, env, temperatures=TEMPERATURES):
    """The prober's code at 27 C and the law with that code at each temperature."""
    code, readings = prober_procedure(folder, env)
    figures = law(folder, env, code, temperatures)
    slopes = {temp: figures[temp]["slope"] for temp in temperatures}
    errors = {temp: measure.slope_error_pct(-slopes[temp], PROBER_TEMP) for temp in temperatures}
    result = {"code": code, "readings": readings, "slopes": slopes, "errors": errors}
    if set(temperatures) == set(TEMPERATURES):
        result.update({
            "span_pct": 100 * (max(slopes.values()) - min(slopes.values())) / TARGET_V_PER_DECADE,
            "conformance_pct": max(figures[temp]["conformance"] for temp in TEMPERATURES),
            "drift_v": figures[70]["level"] - figures[0]["level"],
        })
    return result


def print_law(result):
    for temp in TEMPERATURES:
        print(f"slope_{temp}c_mv = {1e3 * result['slopes'][temp]:.3f}")
    print(f"span_pct = {result['span_pct']:.4f}")
    print(f"conformance_pct = {result['conformance_pct']:.4f}")
    print(f"intercept_drift_mv = {1e3 * result['drift_v']:.3f}")


def main():
    env = bench.environment()
    folder = env["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    bench.prepare(folder)

    # A mismatch sample feeds only the spread row, which reads the trimmed error at 27 C, so a sample skips the
    # law at 0 C and 70 C and the walks to them. signoff sets SIGNOFF_SEED in a sample run and leaves it empty
    # in a corner run.
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    temperatures = (PROBER_TEMP,) if seed else TEMPERATURES
    kind = f"mismatch sample {seed}, law at {PROBER_TEMP} C only" if seed else "law at 0, 27 and 70 C"
    print(f"flat slope bench at {env['corner']}, {env['vdd']} V, prober at {PROBER_TEMP} C, {kind}", flush=True)

    result = trimmed_law(folder, env, temperatures)
    print(f"strim_code = {result['code']}")
    print(f"trimmed_error_27c_pct = {result['errors'][PROBER_TEMP]:.4f}")
    if seed:
        print(f"slope_{PROBER_TEMP}c_mv = {1e3 * result['slopes'][PROBER_TEMP]:.3f}")
        return
    print(f"slope_error_pct = {measure.largest_magnitude(list(result['errors'].values())):.4f}")
    print_law(result)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"flat slope bench: {error}")
