# Twilog

Twilog is a logarithmic current-input front end, delivered as hard IP for a microcontroller on IHP SG13G2. It converts a sensor current from 10 nA to 10 uA into one voltage for the MCU's ADC, falling 238 mV for each decade of current (4 kT/q ln10 at 27 C). The law comes from an npn13G2 transdiode in the feedback loop of an op-amp, and a matched transdiode fed with the intercept current cancels the saturation current. A gain-of-4 buffer scales the difference to the output, which equals the common-mode reference `vcm` at 1 uA. A 5-bit test DAC and a test pin let a wafer prober check the law without precision current sources.

```
 vddd ── trim[2:0] test range code[4:0] ──> ctrl (sg13g2 cells) ──> lvlshift x15 (vddd detector)
                                                                          │ vdda-level controls
 vdda ──┬──────────────────────────────────────────────────────────────────┼──────────────┐
        │  bias: PTAT core, rppd R with 3-bit trim, start-up, A4           │              │
        │        iref ─────────┐    vcm ──────────┬──> vcm pin             │              │
        │        idac ───────┐ │                  │                        │              │
        │                    │ v                  v                        v              │
        │                    │ refleg (A2, RC) ── vlog ──> outbuf (A3, gain 4) ──> vout ──┤ tgate ──> vtest
        │                    │   ^ ref      │ Q2 base                                    │
        │                    v   │          v                                            │
 iin ───┴──────── sum ─── logcore (Q1, Q2, A1, Cf, RE, overload NMOS, emitter clamp)    │
 (5 pF)            ^                                                                      │
                   └──────────── testdac (31 PMOS units, 10 nA or 320 nA LSB) <──────────┘
```

You need the sign-off tool `signoff` on the PATH; the project calls it and does not carry it. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Quick start

Run the main job, the whole chain at typical with its plot (`doc/chain_tt.png`):

    make chain

Run the tests:

    make test

Both commands install the Python packages in `requirements.txt` first. You also need ngspice, Yosys, Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`, as `.ci/run` sets them up.

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdda`, `vss` | supply | 3.0 V to 3.6 V analog supply and ground |
| `vddd` | supply | 1.2 V ±10 % MCU core supply for the logic and the level shifters' inputs |
| `iin` | input | Sensor current into the pin, 10 nA to 10 uA, up to 5 pF of source capacitance |
| `vout` | output | Log output to the ADC, 10 pF load |
| `vcm` | output | Common-mode reference. Measure `vout` against it. |
| `vtest` | output | Test pin, equal to `vout` in test mode, open otherwise |
| `test` | input | Test mode: the DAC drives the input, `vout` reaches `vtest` |
| `range` | input | DAC range, 0 for 10 nA and 1 for 320 nA per LSB |
| `code[4:0]` | input | DAC code, ignored outside test mode |
| `trim[2:0]` | input | Intercept trim, two's complement, 000 nominal |

`vcm` comes from two stacked diodes and falls about 3.6 mV/K, and the whole law is referred to it. Read `vout - vcm` with the ADC (a differential input or a second conversion of `vcm`), never `vout` alone. The test procedure and the trim are in `doc/datasheet.rst`.

## Results

The log core (Q1, Q2, A1, Cf, RE, the clamp and the overload path) is drawn in KLayout (`layout/logcore.py`) and passes DRC and LVS in `signoff run signoff/logcore.toml`. Every whole-circuit row simulates that core as extracted, with every other block as its schematic. The figures below are the worst over the corners named. The datasheet (`doc/datasheet.rst`) gives the ranges and conditions.

| Row | Limit | Schematic | Extracted core | Corners | Testbench |
|---|---|---|---|---|---|
| Log conformance, 10 nA to 10 uA | 3 % max | 0.236 % (slow) | 0.236 % (slow) | tt, slow, fast | `law` |
| Slope error at 27 C | ±3 % | +2.35 % | +2.35 % | tt, slow, fast | `law` |
| Conformance at 1 nA (stretch) | 5 % max | 0.090 % | 0.091 % | 27 C | `law` |
| -3 dB bandwidth at 10 nA, 5 pF source | 2 kHz min | 4.78 kHz (fast) | 4.77 kHz (fast) | tt, slow, fast | `bandwidth` |
| Log loop phase margin at 10 uA | 45 deg min | 65.8 deg (fast) | 64.6 deg (fast) | tt, slow, fast, trim -4, 000, +3 | `loop_log` |
| Reference loop phase margin | 45 deg min | | 78.4 deg (fast) | tt, slow, fast | `loop_reference` |
| Largest npn Vce | 1 V max | | 0.983 V (slow) | tt, slow, fast | `stress` |
| Clamp sense over sink at 10 nA (project row) | 0.1 max | | 0.033 (fast, trim +3) | tt, slow, fast | `clamp` |
| Log loop above the range (project row) | 45 deg min | | 63.0 deg (fast, 100 uA) | 20, 50, 100 uA | `loop_overload` |
| vlog overshoot after a 10 % step (project row) | 10 % max | | 4.04 % (fast) | tt, slow, fast | `ringing` |

The schematic figures come from `signoff sim signoff/twilog.toml BENCH --schematic --corner C`, the extracted ones from the whole sign-off run of `.ci/run`.

The whole sign-off run prints every other row (the other loops, start-up, DNL, supply current, whole chain, self-test, trim, logic) with its figure. The parts not built yet (the Verilog-A model, the logic's OpenROAD flow and their planted faults) are listed in `signoff/pending`.

![Whole chain at tt](doc/chain_tt.png)

![Log law at tt](doc/law_tt.png)

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block: `opamp`, `logcore` (with its amplifier `logamp`), `refleg`, `outbuf`, `bias`, `testdac`, `lvlshift` |
| `layout/` | KLayout script of the drawn log core (`make layout` writes `build/layout/logcore.gds`, `make extracted` its simulation netlist) |
| `twilog.spice` | Top level, included by the testbenches |
| `rtl/` | Control logic in SystemVerilog and its Yosys script |
| `benches/` | ngspice testbenches and their measurement scripts (`benches/post/`) |
| `twilog/measure.py` | Measurements: line fit, conformance, DNL, -3 dB point, phase margin, settling |
| `signoff/` | The sign-off configurations (`twilog.toml` for the whole circuit, `logcore.toml` for the drawn core), the locked limits and the list of open items |
| `tools/` | gm/ID tables, nodeset generation, logic build and bench, plots |
| `doc/` | Datasheet, design review, design notes, gm/ID tables and plots |

`make nodeset` regenerates `benches/nodeset.inc` and `benches/nodeset_blocks.inc` from one transient at each corner that powers the circuit up and steps the trim code (000, -4, +3) at 1 uA and 10 uA. A testbench picks its guess through `trim_in` and `level`. Rerun it after a change that moves internal nets. `make blocks` runs the block testbenches at every corner, `make crossings` the block, loop and law testbenches at the corner crossings (`doc/crossings.rst`), `make mismatch` the law over 24 mismatch samples (`doc/mismatch.rst`), and `make signoff` the whole sign-off of both configurations.
