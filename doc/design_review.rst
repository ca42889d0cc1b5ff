Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked
concrete cases through it and reported faults they could show. A second reading of the plan added cases C1 to
C4. The table gives each failing case, its severity, the fix and the run that covers it, with what that run
showed on the schematic. Runs named ``signoff run`` are the whole sign-off run of ``signoff/twilog.toml``.
Cases R25 to R28 come from a later review of the drawn core, the model and the flow, and R29 to R38 from two
readings of the plan for the temperature-flat mode, the first of a translinear gain cell and the second of the
resistor network that replaced it. Case R39 was found by the flat-mode stress testbench, not by a review. The runs
of R25 to R39 simulate the log core as extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - A capacitor from vlog to ref feeds A2's output back to its non-inverting input. With the high-impedance
       ref node the loop has two integrators and oscillates near 2 MHz.
     - serious
     - No capacitor between ref and vlog. A series RC (15 kOhm, 40 pF) from ref to an AC ground makes one
       integrator with a left-half-plane zero. The RC returns to vcm so that ref rises with vcm at power-up.
     - ``loop_reference`` at every corner, 10 nA and 10 uA, trim -4, 000 and +3: worst margin about 55 deg
       (54.9 deg at fast, 10 nA, code -4). The planted fault ``refleg_cap_to_vlog`` puts the capacitor on vlog,
       and the row then reads -77 deg at tt. The 200 us ringing check on vlog was not run.
   * - R2
     - A 100 uA overload opens the log loop, sum rises toward vdda and Q1's Vce exceeds BVceo.
     - serious
     - An HV NMOS across RE, biased from iauxp, carries the overload so that A1 keeps the loop closed.
     - ``stress`` at every corner (10 uA, 20 uA, 100 uA and back): largest Vce of any npn 0.78 V at tt,
       0.82 V at slow and 0.72 V at fast, against the 1.0 V limit. Recovery to within 3 % at 10 nA took
       115 us to 119 us.
   * - R3
     - With zero or reversed input A1 drives ve high, Q2 saturates and A2 rails.
     - serious
     - A comparator clamp on ve sinks at A1's output, and a hold device joins sum to vcm while it acts. The
       threshold depth is Iaux times 205 kOhm, by hand 0.12 V (slow, code -4) to 0.34 V (fast, code +3) below vcm.
       It stays 70 mV clear of Q1's Vbe at 10 nA and 70 C, but is shallower than the planned 0.3 V at low trim
       codes and low temperature. This is still open.
     - ``stress``: 10 nA to 0 to 10 nA and to -1 uA and back at every corner. Recovery took 148 us to
       154 us after zero input, and 326 us (fast) and 470 us (tt) after -1 uA. At slow it had not
       recovered 499 us after -1 uA, which is still open.
   * - R4
     - With vddd absent or late the level-shifter latches power up at random.
     - serious
     - A vddd-present detector in the level-shifter bank forces every control to its safe state. The trim
       code is coded as steps away from nominal, so the safe state of every bit is 0.
     - ``stress`` with vddd 200 us after vdda and with vddd first: vtest stays below 2 mV while vddd is
       absent. ``lvlshift_tran``: the bank releases at vddd 0.55 V to 0.72 V over the corners.
   * - R5
     - The DAC is ratiometric to Iref, so test mode cannot see the intercept or the trim.
     - moderate
     - Test mode checks law, slope and conformance. The intercept is trimmed on the prober with 1 uA forced
       into iin, as the datasheet states.
     - ``selftest`` at trim -4, 000 and +3: worst conformance 0.81 % at tt. ``trim`` (see C3).
   * - R6
     - A1's lowest output at 10 uA is at the fast corner, not the slow one.
     - minor
     - A1's second-stage NMOS is sized for 0.3 V while sinking 12 uA.
     - ``law`` at fast: A1's output 0.42 V at 10 uA, with 0.27 V between Vds and Vdsat of its output device.
   * - R7
     - The slope error is +2.3 % from NF and the reverse Early voltage, not +1.8 %.
     - moderate
     - The budget carries +2.3 %. The buffer gain stays 4.
     - ``law`` at 27 C at each process and supply corner: slope error +2.33 % to +2.35 %.
   * - R8
     - The intercept spread needs about ±44 % of trim range.
     - moderate
     - Eight trim steps of 13 %, 0.61 to 1.45 of nominal.
     - ``trim`` over 24 mismatch samples at tt: every sample trimmable (the stretch row ``trimmable``).
   * - R9
     - The MSB-carry DNL sigma of the 10 nA range is 0.13 LSB, not 0.11.
     - minor
     - Unit devices of 45 um2.
     - ``dac`` over 24 mismatch samples at tt: the sigma of DNL at code 16 is 0.049 LSB on the 10 nA range
       and 0.015 LSB on the 320 nA range. The largest DNL of any sample is 0.098 LSB.
   * - R10
     - A whole-circuit DAC transient over 24 samples would take hours of CI time.
     - serious
     - ``dac`` runs the DAC into the log input on the whole circuit, through the logic and the level shifters,
       10 us a code in Gray-code order, with a relative tolerance of 1e-3 and ngspice's own charge tolerance.
       ``trim`` and the prober's readings start from an operating point, not a supply ramp. ``chain`` steps
       only as long as settling needs.
     - Clean-clone run of ``.ci/run`` at f4cbd32 on 8 cores: 19 min 2 s in all, 1109 s for
       ``signoff/twilog.toml``. From the times of their run folders, the testbenches used about 8 300 CPU
       seconds: ``dac`` 3 100 over its 24 samples (about 130 s each), ``trim`` 940 and ``flat_slope`` 940 over
       their corners and samples, ``stress`` 850 over three corners, and ``selftest`` 350, the longest single
       run.
   * - C1
     - The output is referred to vcm, which falls about 3.6 mV/K and reached no port.
     - serious
     - vcm is a port, its load (10 pF) is in ``loop_vcm``, and the datasheet tells you to measure vout
       against vcm.
     - ``loop_vcm`` at every corner and trim code: worst margin 72.2 deg (fast).
   * - C2
     - Trim code -4 lowers every op-amp bias to 0.61 of nominal and with it A1's bandwidth.
     - moderate
     - Every loop testbench runs at trim -4, 000 and +3 and reports the lowest margin.
     - ``loop_log`` worst 66.4 deg (fast, code -4). The other loops' worst cases are also at code -4.
   * - C3
     - Only test mode changed the trim on transistors, and it cannot see whether the trim works.
     - moderate
     - ``trim``: 1 uA forced, test mode off, all eight codes through the logic and level shifters, with rows
       on the smallest and largest step.
     - ``trim`` at every corner: steps 11.6 mV (slow) to 14.9 mV (fast), monotonic.
   * - C4
     - A start-up bench that compares Iref with its own final value passes a dead core.
     - serious
     - ``startup`` compares Iref with the live operating point at the same corner and fails unless that
       point is near 1 uA.
     - ``startup`` at slow: 9.2 us to within 5 % of the live 0.83 uA. Run without the operating-point
       guess, the operating point settled on the dead state, and the bench failed as it must.

Review of the first cut on transistors and of the drawn core
------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R11, R20
     - At 10 nA, fast, trim +3, the clamp's sense device nearly outruns its sink, because the threshold follows the
       trim and a PMOS sense device is too soft at 70 C.
     - serious
     - The threshold is the emitter of a replica npn13G2 at Iaux, and ve is shifted down to meet it by 2*Iaux
       through a trimmed copy of the PTAT resistor, so the margin tracks Q1's Vbe and not the trim. Mc and Mr are
       in weak inversion. Four earlier attempts are in the design notes.
     - ``clamp`` on the extracted core: ratio 0.033 at fast, 0.028 at tt, 0.022 at slow, margin 142 mV to 167 mV;
       3-sigma 0.061 over 24 samples at tt (``clamp_ratio_spread``). ``stress``: recovery from -1 uA in 351 us at tt.
   * - R12, R21
     - Above the range the overload device pushes the loop zero above crossover.
     - moderate
     - A filtered copy of the overload device's current drives a sink from ve, so at crossover the loop sees RE and
       a Mov below 1 uA. The sink's own step response is the testbench ``sink_step``. The first attempt (a slow
       integrator) is in the design notes.
     - ``loop_overload`` on the extracted core at 20, 50 and 100 uA: 62.9 deg at fast, 64.8 deg at slow, 65.6 deg at
       tt. ``sink_step``, held by the row ``sink_overshoot``. ``stress``: Q1's Vce 0.983 V at slow.
   * - R13
     - Operating points that converged only through ngspice's transient fallback.
     - moderate
     - ``make nodeset`` writes a guess for each corner, trim code and input level (1 uA and 10 uA) and one at 50 uA
       for the overload testbench. Testbenches pick theirs by parameter, reach 10 nA by stepping the input, and
       ``startup`` ramps cold with uic after the live operating point.
     - The whole sign-off run: no note of a transient operating point.
   * - R14
     - ``idle`` passed a dead core.
     - moderate
     - ``idle`` prints Iref over its averaging window, held to 0.5 to 2 uA by the row ``idle_live``.
     - ``idle`` at tt: 1.000 uA; with the start-up disabled in a scratch copy it read about 1 pA and failed.
   * - R15
     - ``chain`` and ``selftest`` fitted their own line.
     - moderate
     - Both print the slope against 4 kT/q ln10 at their own temperature and vout - vcm at 1 uA, held by rows.
     - ``chain`` at tt: +2.35 %, -1.17 mV; ``selftest`` at tt: +2.29 %, -1.23 mV.
   * - R16
     - ``startup`` was not a cold start.
     - moderate
     - The live operating point is taken first, then both supplies ramp from a zero-supply operating point.
     - ``startup`` at slow: 9.23 us, Iref 1e-15 A at time 0.
   * - R17
     - ``dac`` drove the DAC from behavioural sources.
     - minor
     - ``dac`` runs the whole circuit, codes through the logic and level shifters.
     - ``dac`` at tt over 24 samples: 0.116 and 0.046 LSB.
   * - R18
     - The slope is held at 27 C only, but it is PTAT and carries the npn's NF and reverse Early effect, so a user
       converting codes to current at 70 C sees about 281 mV per decade.
     - minor
     - The datasheet gives the slope and the intercept from 0 C to 70 C, from the model's temperature sweep. A gain
       stage that tracks the slope over temperature is later work.
     - ``make model_temperature`` (parameters taken at tt): slope error +1.878 %, +2.334 % and +3.064 % at 0, 27
       and 70 C on the model, +1.878 %, +2.335 % and +3.068 % on transistors (extracted core).
   * - R19
     - A comment placed the reference loop's break at an amplifier's input.
     - minor
     - Corrected: it is broken at Q2's base.
     - none needed
   * - R22
     - LVS refuses estimated wire loads inside the drawn core, and MOS dummies must be shorted.
     - serious
     - A1 is the wire-load-free subcircuit ``logamp`` inside the core, and every MOS dummy has its terminals on one
       net.
     - ``signoff/logcore.toml`` LVS: match.
   * - R23
     - The extraction brings back the npn's self-heating and renames the core's inner nets.
     - serious
     - ``make extracted`` adds selft=0 to the transdiodes and drops the shorted npn dummies (they stopped the
       fast corner). Benches probe nets or copies of devices, and the guesses use the extracted names.
     - ``law`` on the extracted core at every corner: 0.178 %, 0.236 %, 0.127 % (tt, slow, fast).
   * - R24
     - With only Iref, NF and G the model leaves out A3's offset, the reverse Early effect, Q1's re and the leakage
       at ``sum``, about 1.7 mV by hand against the 1 mV row.
     - serious
     - The ``model`` testbench takes the parameters at each corner from block simulations: Iref at each trim code
       and vcm from ``bias``, NF, re and IS1/IS2 from the extracted core's log transfer (VER from the kit), G, Vos
       and the buffer pole from ``outbuf`` into its load, and the DAC's leakage at ``sum``.
     - ``model`` at tt, slow and fast: 0.017, 0.020 and 0.018 mV, under the 0.5 mV that the review asked for
       before the row could be claimed. With Iref, NF and G only the same runs gave 2.5 to 3.2 mV.
   * - R25
     - Over 24 mismatch samples at tt the untrimmed intercept spreads 14.5 % of Iref (one sigma), so three sigma
       plus the rppd corner's 0.045 decade lies beyond trim code +3, because the kit draws one area factor for
       each npn13G2 instance whatever its Nx.
     - moderate
     - Each transdiode is eight Nx=1 instances (IS1/IS2 5 %), the bias pair two against sixteen (Iref 3.6 %), and
       the trim step is widened to 1.155, so codes -4 and +3 scale Iref by 0.56 and 1.54. The core is redrawn.
     - ``intercept_spread`` over the 24 samples at tt: mean - 3 sigma -24.4 mV against -34.5 mV and mean + 3 sigma
       +30.1 mV against +49.8 mV (clean-clone sign-off run of 106e0ad, extracted core). Before the flat network and
       the fast overload path were merged, the same seeds drew -39.3 mV on the low side (``signoff sim``), so the
       margin depends on the draw set. ``make mismatch`` on commit 6c37fc2 (schematic core): three sigma of Iref -23.7 % to
       +26.5 %. ``signoff/logcore.toml`` PASS with the new row of transdiodes.
   * - R26
     - Q1's Vce after a step down from 100 uA at slow is 0.983 V against the 1.0 V row.
     - minor
     - None. A second reference for the collector would lower it.
     - ``stress`` at every corner, and ``stress_flat`` with the same overload steps: 0.984 V at slow
       (``signoff sim``, extracted core). A step from 1 uA straight to 100 uA in 1 us, which neither the plan nor
       the review ran, gave 1.713 V at slow (case R39). With the fast overload path of R39, ``stress`` gives
       0.846 V at slow.
   * - R27
     - ``model.agreement_mv`` compares model and transistors on the 25 points that the core's transfer was fitted
       on.
     - minor
     - The model records say which points were fitted and give the figures outside the fit.
     - ``doc/model_records.rst``, section on fitted and unfitted points, from ``make model_sweep`` and
       ``make model_temperature``.
   * - R28
     - The logic's layout carries no metal fill and fails 13 density checks.
     - moderate
     - The assembled macro will carry the kit's fill and its density check.
     - ``flow_density`` stays in ``signoff/pending`` with that reason.
   * - R29
     - A translinear gain cell bends the law by its quad's mismatch and moves the intercept beyond the trim.
     - serious
     - Route dropped. The flat gain comes from a second resistor network on A3.
     - ``flat_slope`` at every corner (conformance in the flat mode 0.199 % at tt) and ``flat_slope_spread`` over
       24 samples at tt.
   * - R30
     - Any route to a flat slope spreads with its references, so it needs a slope trim.
     - serious
     - ``strim[4:0]`` on A3's flat network, set on the prober from two DAC codes with ``flat`` high.
     - ``flat_slope``, which runs the prober's procedure at 27 C and then the law at 0, 27 and 70 C, at every
       corner: within 0.1 % at tt (``signoff sim``, extracted core). ``make flat_process`` over the kit's
       statistical resistor model.
   * - R31
     - ``vout`` alone moves 0.96 decade from 0 C to 70 C in the flat mode, because ``vcm`` falls with temperature.
     - moderate
     - The law stays referred to ``vcm``. The datasheet states the drift of ``vout - vcm``.
     - ``flat_intercept_drift`` (stretch), 23.4 mV at tt (``signoff sim``, extracted core).
   * - R32
     - The cell's gain formula left out the npn's n.
     - moderate
     - The network is sized to the measured plain slope, G = 4.315, 3.909 and 3.395 at 0, 27 and 70 C.
     - ``flat_gain_span`` at every corner (0.046 %, 0.681 %, 0.519 % at tt, slow, fast, outbuf schematic) and
       ``flat_slope``.
   * - R33
     - Zero or reversed input drove the cell's diode currents negative.
     - moderate
     - No stage with a bounded input remains. A3 must reach ``vcm`` + 0.8 V at 0 C and 3.0 V.
     - ``stress_flat`` at every corner: at slow A3's gain with the core clamped was within 0.15 % of its gain at
       10 nA, with ``vout`` at 2.70 V for -1 uA (``signoff sim``, extracted core).
   * - R34
     - A 4-bit trim sized from the gain's sigma cannot reach a lot with rhigh at its low extreme, and steps of one
       kind move Rf''s coefficient.
     - serious
     - 32 codes of 1.61 % of Rf'/Rg', each made of whole units of Rf''s mix, reaching -25.9 % to +24.1 %.
     - ``make flat_process`` over 24 lots of the kit's statistical resistor model at tt, extracted core: untrimmed
       slope -7.1 % to +9.8 %, codes -7 to +7, trimmed slopes within -0.60 % and +0.68 % at 0, 27 and 70 C, spans
       up to 0.39 %, no failures (``doc/flat_process.rst``). ``flat_slope`` at every corner.
   * - R35
     - The flat network loads A3 and A4 in the plain mode.
     - moderate
     - The flat network is about 215 kOhm, and a 60u/120u switch (42 Ohm at tt, 0.03 % of Rf') disconnects it in
       the plain mode.
     - The whole plain-mode sign-off rerun with the new ``outbuf`` (``signoff run``); ``idle`` and ``idle_flat``.
       ``loop_vcm`` lost up to 0.9 deg to the switched-off network's capacitance on ``vcm``.
   * - R36
     - Each CI corner ties temperature to process, so a code found at the corner's temperature hides a wrong
       coefficient.
     - moderate
     - ``flat_gain`` finds the code at 27 C for the corner's process and passives and reads the gain at 0 C and
       70 C; ``flat_slope`` takes its code from the prober's procedure at 27 C; the model's flat gain follows each
       resistor kind's law.
     - ``flat_gain_span``, ``flat_slope`` and ``model_agreement_flat`` at every corner, and the flat sweep of
       ``make model_temperature``. The planted fault ``outbuf_flat_rg_rppd`` (Rg' drawn as rppd) fails
       ``flat_gain_span`` at every corner (8.0 % to 8.9 %).
   * - R37
     - A3's flat loop has the least margin at the lowest gain.
     - minor
     - ``loop_buffer_flat`` at strim -16 and +15.
     - ``pm_buffer_flat`` at every corner: 74.0 deg at fast, strim -16, with a 1 pF lead capacitor across Rf'
       (56.8 deg without it), outbuf in the block harness.
   * - R38
     - The level-shifter count was stale.
     - minor
     - One shifter a control line, 21 in all.
     - ``lvlshift_tran`` drives and checks all 21 lines; ``twilog.spice``.
   * - R39
     - A step from 1 uA straight to 100 uA in 1 us outruns A1's slew and the overload sink's integrator. sum rises
       0.9 V above vcm, and Q1's Vce peaks at 1.729 V at slow, above the 1.4 V BVceo.
     - serious
     - A fast overload path in the core: a 1:2 PMOS pair at 2*ib compares sum with vcm and, above a threshold of
       half its tail, drives a 1:60 NMOS mirror that sinks from ve, so that Q1 takes the input until A1 and the
       sink catch up. It draws no current from sum, and Mfast is off while sum sits at vcm. The sizing steps are
       in the design notes.
     - ``stress_flat`` (``npn_vce_fast_step``): 0.863 V at slow, 0.802 V at tt, 0.725 V at fast, and 0.845 V at slow
       for the stepped overload (``npn_vce_flat``). ``loop_log`` at every corner: 62.9 deg at fast.
       ``loop_overload`` at every corner: 63.2 deg at fast. ``sink_step`` at fast: 18.9 %. ``signoff sim``,
       extracted core.
   * - R48
     - A 500 us vdda ramp at slow with 10 uA: Q1's Vce reached 1.91 V.
     - serious
     - A power-up hold ties sum to ve or ground until vdda is ready; a weak diode drains the clamp's
       comparator node.
     - ``stress`` cold start: 0.749 V at slow.
   * - R49
     - A 100 uA step while the power-up hold let go: Q1's Vce 3.0 V.
     - serious
     - The fast path is left free; 0.2 pF across the clamp's Mo stops the release ringing.
     - ``stress`` release steps: 0.898 V at slow (``signoff sim``, extracted core).
   * - R50
     - Parts of six NMOS in the bias and log cores lay more than 20 um from a substrate tie (LU.b, read part by
       part); the kit's deck passes them.
     - serious
     - A substrate tie strip between the bias core's two NMOS rows and under each log-core row of 40 um NMOS.
     - A script outside the project finds no such part in any drawn block. DRC and LVS of the bias and log-core
       configurations pass (clean-clone sign-off run of ca85139).
