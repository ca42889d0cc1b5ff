# Twilog

Twilog is a logarithmic current-input front end, delivered as hard IP for a microcontroller on IHP SG13G2. It converts a sensor current from 10 nA to 10 uA into one voltage for the MCU's ADC, falling 238 mV for each decade of current (4 kT/q ln10 at 27 C). The law comes from an npn13G2 transdiode in the feedback loop of an op-amp, and a matched transdiode fed with the intercept current cancels the saturation current. A gain-of-4 buffer scales the difference to the output, which equals the common-mode reference `vcm` at 1 uA. A 5-bit test DAC and a test pin let a wafer prober check the law without precision current sources. With `flat` high the buffer switches to a second feedback network of rhigh, rppd and rsil whose gain falls with temperature, so that the slope stays at 238.2 mV per decade from 0 C to 70 C, and a 5-bit slope trim `strim[4:0]`, set on the prober, takes out the lot-to-lot spread of the resistor kinds.

```
 vddd ── trim[2:0] test range code[4:0] flat strim[4:0] ─> ctrl ──> lvlshift x21 (vddd detector)
                                                                          │ vdda-level controls
 vdda ──┬──────────────────────────────────────────────────────────────────┼──────────────┐
        │  bias: PTAT core, rppd R with 3-bit trim, start-up, A4           │              │
        │        iref ─────────┐    vcm ──────────┬──> vcm pin             │              │
        │        idac ───────┐ │                  │                        │              │
        │                    │ v                  v                        v              │
        │                    │ refleg (A2, RC) ── vlog ──> outbuf (A3, 4/flat) ──> vout ──┤ tgate ──> vtest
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

Both commands install the Python packages in `requirements.txt` first. You also need ngspice, Yosys, Icarus Verilog, KLayout, OpenVAF, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) and the IHP SG13G2 PDK under `$PDK_ROOT`. `.ci/run` installs the system packages among them and stops with a message when another is missing.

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
| `flat` | input | Selects the temperature-flat slope mode |
| `strim[4:0]` | input | Slope trim, two's complement, about 1.2 % of the slope a step, 00000 nominal, used in the flat mode only |

`vcm` comes from two stacked diodes and falls about 3.6 mV/K, and the whole law is referred to it. Read `vout - vcm` with the ADC (a differential input or a second conversion of `vcm`), never `vout` alone. The test procedure and the trim are in `doc/datasheet.rst`.

## Results

The log core, bias core, reference leg, output buffer and level shifters are each drawn in KLayout by their own script (`layout/NAME.py`) on one shared row module, and each passes DRC, LVS and one dynamic row with that block extracted in its own configuration (`signoff/NAME.toml`, kind analog). The whole-circuit rows in `signoff/twilog.toml` simulate the log core as extracted and every other block as its schematic, and the test DAC is not drawn yet (both are open items in `signoff/pending`). The table below holds every row of every sign-off configuration, the specification's and the project's own, as the sign-off run printed it. The datasheet (`doc/datasheet.rst`) gives the least, typical and greatest values.

<!-- results: written by tools/datasheet.py, do not edit by hand -->

Figures from the whole sign-off runs of .ci/run on a clean clone of ca85139 (25 min 34 s; every block configuration SIGNOFF PASS, signoff/twilog.toml SIGNOFF OPEN on flat_slope_spread alone, which stays in signoff/pending). The worst value over the corners and samples is shown, with where it occurs.

| Row | Limit | Worst | Where | Testbench | Netlist |
|---|---|---|---|---|---|
| `conformance` | 3 % max | 0.1036 % | slow | `law` | extracted core |
| `slope` | -3 to 3 % | 2.337 % | slow temp=27 | `law` | extracted core |
| `conformance_1na` (stretch) | 5 % max | 0.9436 % | tt temp=27 | `law` | extracted core |
| `bandwidth` | 2 kHz min | 4.759 kHz | fast | `bandwidth` | extracted core |
| `pm_log` | 45 deg min | 62.61 deg | fast | `loop_log` | extracted core |
| `pm_reference` | 45 deg min | 76 deg | fast | `loop_reference` | extracted core |
| `pm_buffer` | 45 deg min | 85.06 deg | fast | `loop_buffer` | extracted core |
| `pm_vcm` | 45 deg min | 71.07 deg | fast | `loop_vcm` | extracted core |
| `startup` | 50 us max | 8.519 us | slow | `startup` | extracted core |
| `dnl_low` | 0.5 LSB max | 0.1206 LSB | tt sample 22 | `dac` | extracted core |
| `dnl_high` | 0.5 LSB max | 0.034 LSB | tt sample 22 | `dac` | extracted core |
| `supply_current` | 0.35 mA max | 0.1971 mA | tt | `idle` | extracted core |
| `npn_vce` | 1 V max | 0.8976 V | slow | `stress` | extracted core |
| `function_typical` | 3 % max | 0.8818 % | tt | `selftest` | extracted core |
| `function_corners` | 3 % max | 0.0828 % | slow | `chain` | extracted core |
| `model_agreement` | 1 mV max | 0.0674 mV | fast | `model` | model against extracted core |
| `logic_bench` | 0 max | 0 | tt | `logic` | RTL and gate netlist in Icarus |
| `logic_unknown` | 0 max | 0 | tt | `logic` | RTL and gate netlist in Icarus |
| `flow_violations` | 0 max | 0 | tt | `flow` | routed layout in OpenROAD |
| `flow_slack_slow` | 0 ns min | 15.18 ns | tt | `flow` | routed layout in OpenSTA |
| `flow_slack_fast` | 0 ns min | 1.105 ns | tt | `flow` | routed layout in OpenSTA |
| `trim_step_min` | 6.3 mV min | 13.74 mV | slow | `trim` | extracted core |
| `trim_step_max` | 19 mV max | 17.47 mV | fast | `trim` | extracted core |
| `trimmable` (stretch) | 1 min | 1 | tt sample 1 | `trim` | extracted core |
| `idle_live` | 0.5 to 2 uA | 1.001 uA | tt | `idle` | extracted core |
| `chain_slope` | -10 to 10 % | 3.065 % | fast | `chain` | extracted core |
| `chain_intercept` | -60 to 60 mV | 27.46 mV | fast | `chain` | extracted core |
| `selftest_slope` | -10 to 10 % | 2.279 % | tt | `selftest` | extracted core |
| `selftest_intercept` | -60 to 60 mV | -1.234 mV | tt | `selftest` | extracted core |
| `conformance_trim_m4` | 3 % max | 0.106 % | slow | `law_trim` | extracted core |
| `conformance_trim_p3` | 3 % max | 0.1027 % | slow | `law_trim` | extracted core |
| `clamp_ratio` | 0.1 max | 0.03567 | fast | `clamp` | extracted core |
| `clamp_ratio_spread` | 0.1 max | 0.0728 | tt, 3sigma of 24 samples | `clamp` | extracted core |
| `pm_overload` | 45 deg min | 63.01 deg | fast | `loop_overload` | extracted core |
| `sink_overshoot` | 23 % max | 19.32 % | fast | `sink_step` | extracted core |
| `ringing_vlog` | 10 % max | 4.206 % | fast | `ringing` | extracted core |
| `flat_gain_span` | 1 % max | 0.4173 % | fast | `flat_gain` | outbuf schematic alone |
| `pm_buffer_flat` | 45 deg min | 73.94 deg | fast | `loop_buffer_flat` | extracted core |
| `flat_slope` | -3 to 3 % | -0.3878 % | fast | `flat_slope` | extracted core |
| `flat_span` | 1 % max | 0.533 % | fast | `flat_slope` | extracted core |
| `flat_conformance` | 3 % max | 0.0808 % | tt | `flat_slope` | extracted core |
| `flat_slope_spread` | 1 % max | 1.639 % | tt, 3sigma of 24 samples | `flat_slope` | extracted core |
| `flat_intercept_drift` (stretch) | 10 to 35 mV | 23.48 mV | tt | `flat_slope` | extracted core |
| `flat_bandwidth` | 2 kHz min | 4.759 kHz | fast | `bandwidth_flat` | extracted core |
| `flat_settle` | 50 us max | 3.12 us | slow | `flat_settle` | extracted core |
| `supply_current_flat` | 0.35 mA max | 0.1971 mA | tt | `idle_flat` | extracted core |
| `idle_flat_live` | 0.5 to 2 uA | 1.001 uA | tt | `idle_flat` | extracted core |
| `npn_vce_flat` | 1 V max | 0.8446 V | slow | `stress_flat` | extracted core |
| `npn_vce_fast_step` | 1 V max | 0.8637 V | slow | `stress_flat` | extracted core |
| `flat_swing` | -1 to 1 % | -0.1538 % | fast | `stress_flat` | extracted core |
| `model_agreement_flat` | 1 mV max | 0.0902 mV | slow | `model` | model against extracted core |
| `intercept_spread` | -34.5 to 49.8 mV | -31.59 mV | tt, 3sigma of 24 samples | `trim` | extracted core |
| `startup_extracted` | 50 us max | 34.86 us | slow | `startup` | extracted bias, other blocks as schematics |
| `conformance_extracted` | 3 % max | 0.1036 % | slow | `law` | extracted logcore, other blocks as schematics |
| `function_typical_extracted` | 3 % max | 0.8824 % | tt | `selftest` | extracted lvlshift, other blocks as schematics |
| `pm_buffer_flat_extracted` | 45 deg min | 68.34 deg | fast | `loop_buffer_flat` | extracted outbuf, other blocks as schematics |
| `pm_reference_extracted` | 45 deg min | 75.26 deg | fast | `loop_reference` | extracted refleg, other blocks as schematics |

<!-- end of results -->

In that run every block configuration ended `SIGNOFF PASS`, and `signoff/twilog.toml` ended `SIGNOFF OPEN` on `flat_slope_spread` alone, which, met before the blocks were drawn, still reads above its limit over the 24 samples and stays listed in `signoff/pending`. The log core's changed devices draw each seed's mismatch anew, which moves the rows over samples (`dnl_low`, `intercept_spread`) within their limits. `signoff/twilog.toml` took 1888 s and the whole of `.ci/run` 32 min 40 s on 8 cores, with the block configurations beside it and nothing else running. With every drawn block extracted in the whole-circuit rows the same run took 120 minutes and failed at slow (Design notes, "Every block extracted stopped the whole circuit at slow"), so those rows still simulate only the log core as extracted. The log core carries a fast overload path (a comparator on `sum` that sinks from `ve`), which holds Q1's Vce under a step from 1 uA straight to 100 uA in 1 us (`npn_vce_fast_step`), and a power-up hold that keeps the input pin low until the supply can run the loops, so that a sensor current present during a slow supply ramp leaves every npn near its Vbe (`npn_vce`, whose testbench includes a 500 us ramp with 10 uA at the input, and steps to 100 uA at nine times across the hold's release). The fast path is free whenever the log loop is, and a small capacitor across the emitter clamp's output device keeps the loop from ringing as the hold lets go.

With its earlier drawing (two transdiodes a side), the drawn core barely moved the figures that depend on it most. The table was not rerun after the core became eight transdiodes a side.

| Row | Schematic | Extracted core | Testbench |
|---|---|---|---|
| Log conformance, 10 nA to 10 uA | 0.236 % (slow) | 0.236 % (slow) | `law` |
| Slope error at 27 C | +2.35 % | +2.35 % | `law` |
| Conformance at 1 nA (stretch) | 0.090 % | 0.091 % | `law` |
| -3 dB bandwidth at 10 nA | 4.78 kHz (fast) | 4.77 kHz (fast) | `bandwidth` |
| Log loop phase margin at 10 uA | 65.8 deg (fast) | 64.6 deg (fast) | `loop_log` |

The schematic figures came from `signoff sim signoff/twilog.toml BENCH --schematic --corner C` at each corner, the extracted ones from the whole sign-off run of 9a5ac69.

![Whole chain at tt](doc/chain_tt.png)

![Log law at tt](doc/law_tt.png)

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block: `opamp` (A1 to A4), `logcore`, `refleg`, `outbuf`, `bias`, `testdac`, `lvlshift` |
| `layout/` | One KLayout script a drawn block and the row module they share (`rows.py`); `make layout` writes `build/layout/NAME.gds` for every block, `make extracted` runs LVS and writes the simulation netlists, and `make layout-NAME` or `make extracted-NAME` does one block |
| `twilog.spice` | Top level, included by the testbenches |
| `rtl/` | Control logic in SystemVerilog and its Yosys script |
| `flow/` | The control logic through the stock OpenROAD flow (`bash flow/run.sh`, the `flow` testbench), with its constraints |
| `model/` | Verilog-A model of the chain (`make model` compiles it with OpenVAF) |
| `benches/` | ngspice testbenches and their measurement scripts (`benches/post/`) |
| `twilog/` | Measurements (`measure.py`: line fit, conformance, DNL, -3 dB point, phase margin, settling) and the model's fit (`model_fit.py`) |
| `signoff/` | The sign-off configurations (`twilog.toml` for the whole circuit, one for each drawn block), the locked limits and the list of open items |
| `tools/` | gm/ID tables, nodeset generation, logic build and bench, the model testbench and records, plots, datasheet curves and tables |
| `doc/` | Datasheet, design review, design notes, gm/ID tables and plots |

`make nodeset` regenerates `benches/nodeset.inc` and `benches/nodeset_blocks.inc` from one transient at each corner that powers the circuit up and steps the trim code (000, -4, +3) at 1 uA and 10 uA. A testbench picks its guess through `trim_in` and `level`. Rerun it after a change that moves internal nets. `make model_temperature` and `make model_sweep` run the model over temperature and trim and from 1 nA to 100 uA, each beside the transistors at a few points (`doc/model_records.rst`). `make curves` redraws the datasheet's curves and its characteristics table, and the results table above, from the last whole sign-off run. `make blocks` runs the block testbenches at every corner, `make crossings` the block, loop, law and flat-mode testbenches at the corner crossings (`doc/crossings.rst`), `make mismatch` the law over 24 mismatch samples (`doc/mismatch.rst`), `make flat_process` the flat mode over 24 lots of the kit's statistical resistor model, each trimmed as on the prober (see Resistor lots in the flat mode), and `make signoff` the whole sign-off of both configurations.
