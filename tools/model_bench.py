#!/usr/bin/env python3
"""Twilog model bench"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from twilog import measure, model_fit  # noqa: E402

OSDI = ROOT / "build" / "model" / "twilog.osdi"
SOURCE = ROOT / "model" / "twilog.va"

# input sweep in decades above 10 nA, 8 points a decade, up and down from 1 uA where the guesses were taken
STEP = 0.125
FIT_LOW, FIT_HIGH = 0.0, 3.0
WALK_STEP_C = 5.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# flat network: resistor temperatures, and the strim codes at which the flat gain is taken
RESISTOR_TEMPERATURES = (0, 27, 70)
FLAT_CODES = (-16, 0, 15)

# bias outputs held at their working voltages in the chain (op-amp bias diodes, Mg, the clamp replica)
HOLD = {"ib": "vdd-0.86", "iauxp": "0.92", "iauxn": "0.11"}

# nets of the core deck named as in the block harness, whose guesses it takes
CORE_NETS = {"sum", "sense", "vlog", "vlog_core", "ref", "ib1", "ib2", "iauxp", "iauxn",
             "u1", "u2", "u3", "d1b", "d2b", "d3b", "d4b"}


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment: {', '.join(missing)}")
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "corner": os.environ["SIGNOFF_CORNER"],
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def prepare(folder):
    # Copy the kit's init file beside the decks, on one thread, with the project on the include path.
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise BenchError(f"kit init file not found: {kit}")
    text = kit.read_text()
    text += f"\nset num_threads=1\nsetcs sourcepath = ( $sourcepath {ROOT} )\n"
    (folder / ".spiceinit").write_text(text)


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as handle:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=env
        )
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")

    # treat any error and a transient fallback as a failed run
    for line in output.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "aborted" in lowered:
            raise BenchError(f"{name}: {line.strip()} (see {log})")
        if "transient op" in lowered:
            raise BenchError(f"{name}: the operating point needed the transient fallback (see {log})")
    return output


def values(output, names, deck):
    found = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", output, flags=re.MULTILINE)
        if not matches:
            raise BenchError(f"{deck}: no value for {name}")
        found[name] = float(matches[-1])
    return found


def core_nodeset(folder):
    # Keep only the harness's guesses for nets of the core deck, because ngspice rejects a guess
    # written as an expression on a net that the deck does not have.
    kept = []
    for line in (ROOT / "benches" / "nodeset_blocks.inc").read_text().splitlines():
        if not line.lower().startswith(".nodeset"):
            kept.append(line)
            continue
        entries = [entry for entry in line.split()[1:] if entry.startswith("v(") and _core_net(entry[2:entry.index(")")])]
        if entries:
            kept.append(".nodeset " + " ".join(entries))
    path = folder / "nodeset_core.inc"
    path.write_text("\n".join(kept) + "\n")
    return path


def _core_net(name):
    return name in CORE_NETS or name.startswith(("xcore.", "xref."))


def header(title, env):
    return f"{title}\n.include {env['header']}\n.include {env['netlist']}\n"


def code_name(code):
    return f"m{-code}" if code < 0 else ("0" if code == 0 else f"p{code}")


def bias_deck(env):
    lines = [header("Twilog model bench, bias block and DAC leakage", env)]
    lines.append(
        """.param code = 0
vsupply vdda 0 {vdd}
"""
    )
    lines.append(f".include {ROOT}/benches/thermometer.inc\n")
    lines.append(
        """
xbias up1 up2 up3 up1b up2b up3b dn1 dn2 dn3 dn4 dn1b dn2b dn3b dn4b
+ iref idac iauxp iauxn ib1 ib2 ib3 vcm vcm vdda 0 bias
cref vcm 0 10p
xcw3 vcm 0 cparasitic c=60f

* Iref into Q2's collector, which A2 holds at vcm
eref refhold 0 vcm 0 1
viref iref refhold 0

* the other outputs at their working voltages
"""
    )
    lines.append(f"viauxp iauxp 0 {HOLD['iauxp']}\nviauxn iauxn 0 {HOLD['iauxn']}\n")
    for index in (1, 2, 3):
        lines.append(f"vib{index} ib{index} 0 {{{HOLD['ib']}}}\n")
    lines.append(
        """
* test DAC off as outside test mode, its output on sum at vcm
xdac idac sum 0 0 0 0 0 vdda vdda vdda vdda vdda 0 vdda 0 vdda 0 vdda vdda 0 testdac
esum sumhold 0 vcm 0 1
vsum sum sumhold 0
xcw1 sum 0 cparasitic c=40f

.control
save viref#branch viauxp#branch viauxn#branch vib1#branch vib2#branch vib3#branch vsum#branch vcm
"""
    )
    for code in model_fit.TRIM_CODES:
        lines.append(f"alterparam code = {code}\nreset\nop\necho code {code} done\n")
    lines.append("setplot new\n")
    for number, code in enumerate(model_fit.TRIM_CODES, start=1):
        name = code_name(code)
        lines.append(f"let iref_{name} = op{number}.viref#branch\nlet vcm_{name} = op{number}.v(vcm)\n")
        lines.append(f"print iref_{name} vcm_{name}\n")
    nominal = model_fit.TRIM_CODES.index(0) + 1
    lines.append(
        f"""let ib1 = -op{nominal}.vib1#branch
let ib2 = -op{nominal}.vib2#branch
let ib3 = -op{nominal}.vib3#branch
let iauxp = op{nominal}.viauxp#branch
let iauxn = -op{nominal}.viauxn#branch
let ileak = op{nominal}.vsum#branch
print ib1
print ib2
print ib3
print iauxp
print iauxn
print ileak
.endc
.end
"""
    )
    return "".join(lines)


def sweep_lines(source, files, probes, low=FIT_LOW, high=FIT_HIGH):
    # sweep up and down from 1 uA, where the operating-point guess was taken
    up, down = files
    return (
        f"dc {source} 2 {high} {STEP}\n"
        f"let current = 1e-8*10^v(decade)\nwrdata {up} current {probes}\ndestroy\n"
        f"dc {source} 2 {low} -{STEP}\n"
        f"let current = 1e-8*10^v(decade)\nwrdata {down} current {probes}\ndestroy\n"
    )


def feedback_plates():
    # Cf is read from the schematic, so that the model's pole follows a change of its plates.
    schematic = (ROOT / "cells" / "logcore.spice").read_text()
    plates = re.findall(r"^xcf\d+ sum a1out (cap_cmim .*)$", schematic, re.MULTILINE)
    if not plates:
        raise BenchError("no Cf plates (xcf* from sum to a1out) in cells/logcore.spice")
    return "".join(f"xcft{index} cft 0 {plate}\n" for index, plate in enumerate(plates, start=1))


def core_deck(env, bias, nodeset):
    lines = [header("Twilog model bench, log core with the reference leg", env)]
    lines.append(
        f""".param trim_in=0 level=1u
vsupply vdda 0 {{vdd}}
vvcm vcm 0 {bias['vcm_0']:.9g}

* bias currents as the bias block gives them at trim 000
iiref vdda ref {bias['iref_0']:.9g}
iib1 ib1 0 {bias['ib1']:.9g}
iib2 ib2 0 {bias['ib2']:.9g}
iiauxp vdda iauxp {bias['iauxp']:.9g}
iiauxn iauxn 0 {bias['iauxn']:.9g}

* thermometer of trim 000
vu1 u1 0 0
vu2 u2 0 0
vu3 u3 0 0
vd1b d1b 0 {{vdd}}
vd2b d2b 0 {{vdd}}
vd3b d3b 0 {{vdd}}
vd4b d4b 0 {{vdd}}

xcore sum sense vcm vlog_core ref ib1 iauxp iauxn u1 u2 u3 d1b d2b d3b d4b vdda 0 logcore
xref ref vcm vlog ib2 vdda 0 refleg
vprobe_log sense sum 0
vprobe_reference vlog_core vlog 0

* source capacitance and wire loads
csource sum 0 5p
xcw1 sum 0 cparasitic c=40f
xcw2 vlog 0 cparasitic c=20f
xcw4 ref 0 cparasitic c=20f

* input current 10^v(decade) x 10 nA
vdecade decade 0 0
binput 0 sum i='1e-8*pow(10, v(decade))'

* Cf's plates, copied from the core's schematic, apart from the core
vcf cft 0 dc 0 ac 1
{feedback_plates()}
.include {nodeset}

.control
save v(decade) v(vlog) v(vcm) v(xcore.ve) vcf#branch
"""
    )
    lines.append(sweep_lines("vdecade", ("core_up.txt", "core_down.txt"), "v(vlog)-v(vcm) v(vcm)-v(xcore.ve)"))
    lines.append(
        """ac lin 1 1meg 1meg
let cf = abs(imag(vcf#branch))/(2*pi*1e6)
print cf
.endc
.end
"""
    )
    return "".join(lines)


def buffer_controls(flat=False, code=0):
    # outbuf's mode ports at vdda levels: flat, flatb, st0..st4, st0b..st4b, strim in two's complement
    if not flat:
        return "0 vdda 0 0 0 0 0 vdda vdda vdda vdda vdda"
    bits = [(code % 32) >> bit & 1 for bit in range(5)]
    return " ".join(["vdda", "0"] + ["vdda" if bit else "0" for bit in bits] + ["0" if bit else "vdda" for bit in bits])


def buffer_deck(env, bias, low, high, flat=False, code=0, stem="buffer"):
    step = (high - low) / 40
    return header("Twilog model bench, output buffer into its load", env) + (
        f"""vsupply vdda 0 {{vdd}}
vvcm vcm 0 {bias['vcm_0']:.9g}

* vlog driven around vcm
vdiff dv 0 dc 0 ac 1
evlog vlog vcm dv 0 1
xcw2 vlog 0 cparasitic c=20f

* buffer with test mode off, its bias current as the bias block gives it
xbuf vlog fb fb vcm vout vtest 0 vdda {buffer_controls(flat, code)} ib3 vdda 0 outbuf
iib3 ib3 0 {bias['ib3']:.9g}

* ADC input and the tester's load behind the test gate
cadc vout 0 10p
ctester vtest 0 20p

.control
save v(dv) v(vout) v(vcm)
dc vdiff {low:.6f} {high:.6f} {step:.6f}
wrdata {stem}.txt v(dv) v(vout)-v(vcm)
destroy
ac dec 40 1k 100meg
let mag = abs(v(vout))
let corner = 0.70710678*mag[0]
meas ac fbuf_hz when mag=$&corner fall=1
print fbuf_hz
.endc
.end
"""
    )


def network_units():
    # the flat network's first rhigh, the rppd of its width in series with it, and the first rsil
    schematic = (ROOT / "cells" / "outbuf.spice").read_text()
    devices = re.findall(r"^x\S+\s+\S+\s+\S+\s+\S+\s+(rhigh|rppd|rsil)\s+w=(\S+)\s+l=(\S+)",
                         schematic, flags=re.MULTILINE)
    high = next((device for device in devices if device[0] == "rhigh"), None)
    silicide = next((device for device in devices if device[0] == "rsil"), None)
    poly = next((device for device in devices if device[0] == "rppd" and high and device[1] == high[1]), None)
    if not (high and poly and silicide):
        raise BenchError("cells/outbuf.spice holds no flat network of rhigh, rppd and rsil")
    return {"high": high[1:], "poly": poly[1:], "silicide": silicide[1:]}


def resistor_deck(env, units):
    lines = [header("Twilog model bench, the flat network's resistor kinds", env)]
    for name, (width, length) in units.items():
        kind = {"high": "rhigh", "poly": "rppd", "silicide": "rsil"}[name]
        lines.append(f"i{name} 0 n_{name} 1u\nx{name} n_{name} 0 0 {kind} w={width} l={length}\n")
    lines.append(".control\n")
    for temp in RESISTOR_TEMPERATURES:
        lines.append(f"option temp={temp}\nop\n")
        for name in units:
            lines.append(f"let r_{name}_{temp} = v(n_{name})*1e6\nprint r_{name}_{temp}\n")
        lines.append("destroy\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def resistor_laws(output, units):
    """Each kind's tc1 and tc2 about 27 C, and rhigh's share of an rhigh and rppd pair, from the kit."""
    names = [f"r_{name}_{temp}" for temp in RESISTOR_TEMPERATURES for name in units]
    found = values(output, names, "resistors")
    ohms = {temp: {name: found[f"r_{name}_{temp}"] for name in units} for temp in RESISTOR_TEMPERATURES}
    cold, warm = RESISTOR_TEMPERATURES[0] - 27, RESISTOR_TEMPERATURES[2] - 27
    laws = {}
    for name in units:
        cold_ratio = ohms[RESISTOR_TEMPERATURES[0]][name] / ohms[27][name] - 1
        warm_ratio = ohms[RESISTOR_TEMPERATURES[2]][name] / ohms[27][name] - 1
        tc2 = (warm_ratio / warm - cold_ratio / cold) / (warm - cold)
        laws[name] = (cold_ratio / cold - tc2 * cold, tc2)
    share = ohms[27]["high"] / (ohms[27]["high"] + ohms[27]["poly"])
    return laws, share


def model_line(parameters):
    fields = " ".join(f"{name}={value:.10g}" if isinstance(value, float) else f"{name}={value}"
                      for name, value in parameters.items())
    return f".model twilog_fit twilog {fields}\n"


def model_deck(env, parameters, vcm, low=FIT_LOW, high=FIT_HIGH):
    return header("Twilog model bench, Verilog-A model", env) + model_line(parameters) + (
        f"""vvcm vcm 0 {vcm:.9g}

* input current 10^v(decade) x 10 nA through the sensor's capacitance
vdecade decade 0 0
binput 0 iin i='1e-8*pow(10, v(decade))'
csource iin 0 5p
nmodel iin vout vcm twilog_fit
cadc vout 0 10p

.control
pre_osdi {OSDI}
save v(decade) v(vout) v(vcm)
dc vdecade {low} {high} {STEP}
let current = 1e-8*10^v(decade)
wrdata model.txt current v(vout)-v(vcm)
.endc
.end
"""
    )


def flat_guesses(code):
    # The shared guesses hold the flat lines in the plain mode, so the flat mode's lines are guessed here:
    # shifter 15 carries flat, shifters 16 to 20 the strim bits, each high with x at vdd and xb low.
    lines = []
    bits = [1] + [(code % 32) >> bit & 1 for bit in range(5)]
    names = [("fen", "fl", "flb")] + [(f"sl{bit}", f"st{bit}", f"st{bit}b") for bit in range(5)]
    for index, (high, (logic, out, outb)) in enumerate(zip(bits, names), start=15):
        if high:
            lines.append(f".nodeset v(xdut.{logic})={{vddd}} v(xdut.xls.inb{index})=0 v(xdut.xls.x{index})={{vdd}} "
                         f"v(xdut.xls.xb{index})=0 v(xdut.{out})={{vdd}} v(xdut.{outb})=0\n")
    return "".join(lines)


def chain_circuit(flat=False, code=0, guesses=""):
    # the whole chain with its pins, the shared guesses, the flat lines' guesses and any walked guesses after them
    return f""".include {ROOT}/benches/dut.inc
.include {ROOT}/benches/supplies.inc
.include {ROOT}/benches/pins.inc
.include {ROOT}/benches/trim_pins.inc
.include {ROOT}/benches/flat_pins.inc
.include {ROOT}/benches/nodeset.inc
{flat_guesses(code) if flat else ""}{guesses}
.param level=1u
"""


def chain_deck(env, low=FIT_LOW, high=FIT_HIGH, stem="chain", temp=None, flat=False, code=0, guesses=""):
    # one sweep at the corner's temperature, or one for each temperature given, named stem_TEMP
    mode = f"alterparam flat_in=1\nalterparam strim_in={code}\nreset\n" if flat else ""
    if temp is None or not isinstance(temp, (tuple, list)):
        setting = mode + ("" if temp is None else f"option temp={temp}\n")
        sweeps = sweep_lines("vdecade", (f"{stem}_up.txt", f"{stem}_down.txt"), "v(vout)-v(vcm)", low, high)
    else:
        setting = mode
        sweeps = "".join(
            f"option temp={each}\n"
            + sweep_lines("vdecade", (f"{stem}_{each}_up.txt", f"{stem}_{each}_down.txt"), "v(vout)-v(vcm)", low, high)
            for each in temp
        )
    return header("Twilog model bench, whole chain on transistors", env) + chain_circuit(flat, code, guesses) + (
        """vdecade decade 0 0
binput 0 iin i='1e-8*pow(10, v(decade))'

.control
save v(decade) v(vout) v(vcm)
"""
        + setting
        + sweeps
        + ".endc\n.end\n"
    )


def walk_deck(env, temp, stem, flat=False, code=0):
    # 1 uA, where the shared guesses were taken, from the corner's temperature to temp in steps of at most 5 C
    steps = max(1, math.ceil(abs(temp - env["temp"]) / WALK_STEP_C))
    mode = f"alterparam flat_in=1\nalterparam strim_in={code}\nreset\n" if flat else ""
    return header("Twilog model bench, whole chain walked in temperature", env) + chain_circuit(flat, code) + (
        f"""vdecade decade 0 2
binput 0 iin i='1e-8*pow(10, v(decade))'

.control
save all
{mode}dc temp {env['temp']:g} {temp:g} {(temp - env['temp']) / steps!r}
set filetype=ascii
write {stem}.raw
.endc
.end
"""
    )


def raw_last_point(path):
    # names and values of the last point of an ASCII raw file of one real plot
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        numbers = [float(line.split("\t")[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: not an ASCII raw file that can be read ({error})") from error
    if not numbers or len(numbers) % count:
        raise BenchError(f"{path}: {len(numbers)} values for {count} variables")
    return dict(zip(names, numbers[-count:]))


def walked_guesses(folder, env, temp, flat=False, code=0):
    """Guesses at temp from a DC walk in temperature that starts at the corner's own, converged, point.

    An operating point far from the corner's temperature does not converge from the shared guesses (at the
    fast corner's 70 C guesses, the flat law's first point at 0 C ran for over 10 minutes), while a walk in
    5 C steps takes each point from the last.
    """
    if temp == env["temp"]:
        return ""
    stem = f"walk_{'flat_' if flat else ''}{code_name(code)}_{temp:g}"
    run_deck(folder, stem, walk_deck(env, temp, stem, flat, code))
    point = raw_last_point(folder / f"{stem}.raw")
    if abs(point.get("temp-sweep", float("nan")) - temp) > 1e-6:
        raise BenchError(f"{stem}: the walk ended at {point.get('temp-sweep')} C, not {temp} C")
    # node voltages only: the kit's device-internal nodes (with #) and currents take no guess
    lines = [f".nodeset {name}={value:.6g}\n" for name, value in point.items()
             if name.startswith("v(") and "#" not in name]
    return f"* walked from {env['temp']:g} C to {temp:g} C at 1 uA ({stem})\n" + "".join(lines)


def read_sweep(folder, stem, columns, low=FIT_LOW, high=FIT_HIGH):
    up = measure.read_table(folder / f"{stem}_up.txt", columns)
    down = measure.read_table(folder / f"{stem}_down.txt", columns)
    table = np.vstack([up, down[1:]])
    table = table[np.argsort(table[:, 1])]
    expected = int(round((high - low) / STEP)) + 1
    if table.shape[0] != expected:
        raise BenchError(f"{stem}: {table.shape[0]} points, expected {expected}")
    return table


def start(env):
    folder = env["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing (make model)")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise BenchError(f"{OSDI} is older than {SOURCE} (make model)")
    prepare(folder)
    return folder


def take_parameters(env, folder):
    """Model parameters from the bias, core and buffer blocks at the corner, and what they were taken from."""
    vt = model_fit.thermal_voltage(env["temp"])

    # take Iref, vcm, the bias currents and the DAC's leakage from the bias block
    names = [f"{kind}_{code_name(code)}" for code in model_fit.TRIM_CODES for kind in ("iref", "vcm")]
    names += ["ib1", "ib2", "ib3", "iauxp", "iauxn", "ileak"]
    bias = values(run_deck(folder, "bias", bias_deck(env)), names, "bias")
    irefs = model_fit.iref_table(model_fit.TRIM_CODES, [bias[f"iref_{code_name(c)}"] for c in model_fit.TRIM_CODES])
    print(f"bias: Iref {1e6 * bias['iref_0']:.4f} uA at trim 000, vcm {bias['vcm_0']:.4f} V", flush=True)

    # fit the core's log transfer
    output = run_deck(folder, "core", core_deck(env, bias, core_nodeset(folder)))
    core = read_sweep(folder, "core", 4)
    current, vlog_vcm, vbe1 = core[:, 1], core[:, 2], core[:, 3]
    cf = values(output, ["cf"], "core")["cf"]
    fit = model_fit.fit_core(current, vlog_vcm, vbe1, bias["iref_0"], vt)
    print(
        f"core: {len(current)} points from {current[0]:.3g} A to {current[-1]:.3g} A, nf {fit['nf']:.5f}, "
        f"re {fit['re']:.2f} Ohm, IS1/IS2 {fit['isratio']:.5f}, largest residual "
        f"{1e3 * fit['residual'][fit['worst']]:.4f} mV at vlog at {current[fit['worst']]:.3g} A",
        flush=True,
    )

    # take G and Vos from the buffer into its load, over the chain's range of vlog
    low, high = float(vlog_vcm.min()) - 0.02, float(vlog_vcm.max()) + 0.02
    output = run_deck(folder, "buffer", buffer_deck(env, bias, low, high))
    table = measure.read_table(folder / "buffer.txt", 3)
    gain, offset, error, worst = model_fit.fit_gain(table[:, 1], table[:, 2])
    fbuf = values(output, ["fbuf_hz"], "buffer")["fbuf_hz"]
    print(
        f"buffer: G {gain:.5f}, Vos {1e3 * offset:.4f} mV, largest departure from the line "
        f"{1e3 * error[worst]:.4f} mV, pole {fbuf / 1e3:.1f} kHz",
        flush=True,
    )

    # take the flat gain at three codes and the offset at code 0, and each resistor kind's law
    gains = {}
    for code in FLAT_CODES:
        stem = f"buffer_flat_{code_name(code)}"
        run_deck(folder, stem, buffer_deck(env, bias, low, high, flat=True, code=code, stem=stem))
        table = measure.read_table(folder / f"{stem}.txt", 3)
        gains[code], flat_offset, error, worst = model_fit.fit_gain(table[:, 1], table[:, 2])
        if code == 0:
            vosflat = flat_offset
    step_fit = np.polyfit(FLAT_CODES, [gains[code] - 1 for code in FLAT_CODES], 1)[0] / (gains[0] - 1)
    units = network_units()
    laws, share = resistor_laws(run_deck(folder, "resistors", resistor_deck(env, units)), units)
    print(
        f"buffer, flat mode: G {gains[-16]:.5f}, {gains[0]:.5f}, {gains[15]:.5f} at strim -16, 0, +15, "
        f"step {100 * step_fit:.3f} % of Rf'/Rg', Vos {1e3 * vosflat:.4f} mV; rhigh {share:.3f} of Rf', "
        + ", ".join(f"{name} {1e6 * law[0]:.0f} ppm/K" for name, law in laws.items()),
        flush=True,
    )

    parameters = {"tfit": env["temp"], "trim": 0}
    for code in model_fit.TRIM_CODES:
        parameters[f"iref_{code_name(code)}"] = float(irefs[code])
    parameters.update(
        is1=fit["is1"], isratio=fit["isratio"], nf=fit["nf"], re=fit["re"], ileak=bias["ileak"],
        cf=cf, gain=gain, vos=offset, fbuf=fbuf,
        ratio0=gains[0] - 1, step=float(step_fit), vosflat=vosflat, xhigh=share,
        tch1=laws["high"][0], tch2=laws["high"][1], tcp1=laws["poly"][0], tcp2=laws["poly"][1],
        tcs1=laws["silicide"][0], tcs2=laws["silicide"][1],
    )
    return parameters, {"vcm": bias["vcm_0"], "fit": fit}


def main():
    env = environment()
    folder = start(env)
    print(f"model bench at {env['corner']}, {env['vdd']} V, {env['temp']} C", flush=True)
    parameters, taken = take_parameters(env, folder)
    fit = taken["fit"]

    # run the model with what was taken, then the chain on transistors
    run_deck(folder, "model", model_deck(env, parameters, taken["vcm"]))
    model = measure.read_table(folder / "model.txt", 3)
    run_deck(folder, "chain", chain_deck(env))
    chain = read_sweep(folder, "chain", 3)
    if not np.allclose(model[:, 1], chain[:, 1], rtol=1e-6):
        raise BenchError("model and chain were swept at different currents")

    # the same in the flat mode at strim 0
    flat_parameters = dict(parameters, flat=1, strim=0)
    run_deck(folder, "model_flat", model_deck(env, flat_parameters, taken["vcm"]).replace("model.txt", "model_flat.txt"))
    model_flat = measure.read_table(folder / "model_flat.txt", 3)
    run_deck(folder, "chain_flat", chain_deck(env, stem="chain_flat", flat=True))
    chain_flat = read_sweep(folder, "chain_flat", 3)
    if not np.allclose(model_flat[:, 1], chain_flat[:, 1], rtol=1e-6):
        raise BenchError("model and chain were swept at different currents in the flat mode")

    # compare them
    difference, where = model_fit.agreement(chain[:, 1], model[:, 2], chain[:, 2])
    flat_difference, flat_where = model_fit.agreement(chain_flat[:, 1], model_flat[:, 2], chain_flat[:, 2])
    with open(folder / "model_parameters.txt", "w") as handle:
        handle.write(model_line(parameters))
        handle.write("current_a model_v chain_v\n")
        for row_model, row_chain in zip(model, chain):
            handle.write(f"{row_chain[1]:.6e} {row_model[2]:.7f} {row_chain[2]:.7f}\n")
    print(f"model against chain: largest difference {1e3 * difference:.4f} mV at {where:.3g} A", flush=True)
    print(f"flat mode: largest difference {1e3 * flat_difference:.4f} mV at {flat_where:.3g} A", flush=True)
    print(f"nf = {fit['nf']:.5f}")
    print(f"re_ohm = {fit['re']:.3f}")
    print(f"isratio = {fit['isratio']:.5f}")
    print(f"gain = {parameters['gain']:.5f}")
    print(f"vos_mv = {1e3 * parameters['vos']:.4f}")
    print(f"ileak_pa = {1e12 * parameters['ileak']:.4f}")
    print(f"core_residual_mv = {1e3 * np.max(np.abs(fit['residual'])):.4f}")
    print(f"agreement_mv = {1e3 * difference:.4f}")
    print(f"ratio0 = {parameters['ratio0']:.5f}")
    print(f"agreement_flat_mv = {1e3 * flat_difference:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"model bench: {error}")
