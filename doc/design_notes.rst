Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix now in the design.
Figures before the section on the drawn core are from schematic simulations. In that section each figure
says whether it comes from the schematic or the extracted core.

Bias core
---------

Start-up held the core at a low current
   The first start-up injector tied the PMOS cascode gate to the N1 diode node. At the slow corner that held
   the core near 0.06 uA for 10 us, because the two stacked PMOS diodes had only 1.66 V across them, and
   start-up took 25.4 us. The injector now pulls the cascode gate to vss.

Start node lagged the supply ramp
   The weak pull-up chain of the start node has about 10 us of distributed RC, so the core only started after
   vdda had finished ramping. A 73 fF capacitor from vdda to the start node makes it follow the ramp, and
   start-up at the slow corner is now 9.2 us (``bias_startup``).

DAC reference current did not track Iref
   With the NMOS mirror at W 3 um, L 4 um the sigma of idac/iref was 2.8 %. W 6 um, L 8 um brought it to
   1.4 % over 24 hand-run mismatch samples.

The DAC reference was sunk, but the DAC needs it sourced
   The bias block sank idac through an NMOS, while the test DAC takes its reference into an NMOS mirror, so in
   test mode the DAC had no reference and drove nothing into sum. idac is now a cascoded PMOS copy like iref.

Self-heating stalled the supply ramp
   The npn13G2 model's thermal node received NaN at zero current, and transient runs stopped with a
   time step too small in the bias npns. Self-heating is off in the bias block and in the log core, where
   every device dissipates under 10 uW (0.02 K, 0.05 mV at 10 uA in Q1).

Log core and reference leg
--------------------------

Iref reached the wrong net
   The top level wired the bias block's iref output to a net named iref, not to ref, so the reference
   transdiode carried no current and the reference loop sat at its rail. The operating point that showed it
   printed vlog at 1 mV. The bias output is now on ref in the top level and in the block harness.

The reference leg took 90 us to come alive after power-up
   ref and vlog start at 0 V, and the reference loop recovered only as Iref charged the 40 pF of its series RC
   (0.61 uA at trim code -4). The RC now returns to vcm instead of vss, so ref rises with vcm during the ramp,
   and the chain settles 15 us after the ramp at every trim code. The loop's phase margin is unchanged, because
   vcm is an AC ground driven by A4.

A single-device emitter clamp could not hold ve
   With zero input, A1 sources its whole second-stage current (30 uA at tt, up to 45 uA) into RE. A PMOS
   clamp matched 1:1 to its replica carried only about that current at 1.6 V of overdrive, so ve rose to 2.0 V,
   above vcm. A wider clamp would have loaded ve in normal operation and cut the bandwidth at 10 nA. The clamp
   is now a comparator: a sense device a tenth of the replica against a 0.1 uA sink drives a strong NMOS, so the
   clamp is sharp and its load on ve below the threshold is one tenth of the earlier one.

Power-up at 10 nA took milliseconds
   sum starts at 0 V, and 10 nA alone would take milliseconds to charge it to vcm. A hold device now joins sum
   to vcm while the clamp acts. An NMOS hold failed first, because the comparator node regulates at only
   0.86 V, below sum. The hold is now a PMOS whose gate an NMOS on the comparator node pulls low.

A1's output waited far above its operating point
   With the clamp sinking at ve, A1's output rose to 1.85 V, and at 10 nA the integrator can walk it back only at
   Iin/Cf (0.8 mV/us), about a millisecond for the 0.8 V. The clamp now sinks at A1's output, which then stays
   within Iref*RE of ve, and the output is within 3 % of its 10 nA value 391 us after power-up (``chain``, tt).

Test DAC and level shifters
---------------------------

DAC gain error
   The first DAC reference mirror was a plain NMOS mirror whose output sat about 2 V above the diode, and the
   LSB came out 1.5 % to 2.2 % high against Iref. A stacked cascode brought the error to 0.25 % or less.

Level-shifter subcircuit defined twice
   A helper subcircuit inside the level-shifter file was inlined again by the sign-off flow, and ngspice warned
   of a redefinition. The shifters, one for each control line, are written out flat.

Testbenches
-----------

The whole circuit's operating point did not converge
   From ngspice's own starting guess the operating point of the whole circuit failed every stepping method, and
   the DC sweep aborted. ``make nodeset`` now powers the circuit up in a transient at each corner
   (``benches/settle.sp``) and writes the settled net voltages as nodesets for the whole circuit and for the
   block harness (``tools/nodeset.py``). Rerun it after a change that moves internal nets.

Operating points at other trim codes and levels started from the wrong guess
   The trim was set by ``alter vtrim``, so codes -4 and +3 started from the trim 000 guess, and whether they
   converged changed with each regeneration. At fast the law at code +3 found no operating point, and at ff
   with wcs passives the loop testbenches at 10 uA failed from the 1 uA guess. The settle run now steps the
   trim to 000, -4 and +3 at 1 uA and at 10 uA, ``tools/nodeset.py`` writes one guess for each corner, code and
   level, and a testbench picks it through ``alterparam trim_in`` and ``level`` with a reset. A guess taken at
   10 nA stopped the operating point at fast even when it was the converged solution, so none is taken, and
   ``loop_reference`` and ``bandwidth`` reach 10 nA by stepping the input from a converged point.

The start-up ramp began from a transient operating point
   ``startup`` ramped from an operating point at zero supply, where many nets float, and every stepping method
   failed, so ngspice fell back to its transient operating point. The guesses are now dropped after the live
   operating point (``alterparam guesses=0`` and a reset), and the ramp runs with uic from every node at zero.
   With the guesses present, uic would have started every node at its guess.

Trim codes and DAC codes as separate operating points failed
   An operating point per code, started from the trim 000 guess, fell back to a transient operating point and
   took minutes a point. A DC sweep of the DAC code failed where several bits flip at once. The trim and DAC
   testbenches are now transients, in which the trim code steps through the real logic and level shifters and
   each DAC range steps through its codes, one slot a code.

DAC reference settling after a range change
   The DAC's unit gates take about 60 us to settle after the range changes, so the first high-range codes read
   low and the DNL came out 0.39 LSB. Each range now runs from test mode off with 100 us at code 0 first.

Repeated time stamps
   ngspice writes two breakpoints closer than its number format as equal times, which the measurement code
   refused. It now accepts equal times and still refuses a record whose time runs backwards.

A loop with positive feedback gave no margin
   With the planted fault (the reference capacitor on vlog) the loop gain leads by 103 deg at crossover, and the
   phase-margin measurement refused it as an inverted probe, so the row errored instead of failing. The margin is
   now wrapped into (-180, 180] deg, and the faulted loop reads -77 deg.

Transient steps collapsed during the supply ramp
   A power-up transient stopped at 3.7 us with a time step too small on ref. Tighter charge and current
   tolerances (abstol 1e-13, chgtol 1e-16) run it through. A larger gmin also did, but it adds junction
   conductance at sum, which matters at 1 nA, so it was not used.

The DAC testbench outgrew the CI time
   With the extracted core and the logic, one sample of ``dac`` took about 440 s on a loaded machine, and its
   24 samples made the whole sign-off run take 36 minutes. The testbench now sets a relative tolerance of 1e-3
   for its own transients, which holds each code's current to 10 pA (a thousandth of the LSB) and halves the
   number of time points. The nominal DNL at tt was unchanged (0.0001 LSB and 0.0006 LSB).

The sign-off run outgrew the CI time again
   The whole sign-off run took about 42 minutes on the 8 CI workers, against an aim of 30, and about 15 800 CPU
   seconds of testbenches, most of them in the 24 mismatch samples of ``dac``, ``trim`` and ``flat_slope``. Copies
   of sample 1's decks, run directly in ngspice at tt with the extracted core, show where the time goes. In
   ``trim`` the 10 us supply ramp took 44 s of 110 s, and in the prober's transient of ``flat_slope`` it took
   42 s. In ``dac`` each code step took about 2.3 s (about 90 time points within 5 ns while the logic and the level
   shifters switch), against 10 s for the first 120 us of a range. A hold at a settled level costs little, while a
   time step capped at 0.2 us or less over a long record costs a lot. The entries below shorten only those parts.
   The table gives the time of each run at tt before and after, with the extracted core. The two runs of a pair
   ran at the same time on the shared machine, because the load of other runs moves a single run's time by up to a
   third, except the pairs at fast, which ran one after the other. A time marked "direct" comes from the deck that
   ``signoff sim`` wrote, run directly in ngspice with the new setting beside the ``signoff sim`` run of the old
   one.

   .. list-table::
      :header-rows: 1

      * - Testbench
        - Before
        - After
        - Figures before and after
      * - ``dac``, sample 1
        - 193 s (direct)
        - 181 s (direct)
        - ``dnl_low_lsb`` 0.0321 and 0.0322, ``dnl_high_lsb`` 0.0056 and 0.0103 (sample 2: 0.0376 and 0.0376,
          0.0173 and 0.0164)
      * - ``trim``, tt and samples 1 and 2
        - 124 s, 139 s, 129 s
        - 110 s, 102 s, 109 s
        - every code's level within 0.01 uV, ``step_min_mv`` 15.170, ``step_max_mv`` 15.195, ``intercept_mv``
          -1.226 at tt in both
      * - ``flat_slope``, tt and samples 1 and 2
        - 133 s, 132 s, 118 s
        - 122 s, 100 s, 104 s
        - the same to the printed digit: ``trimmed_error_27c_pct`` 0.3141 and 0.3280 in the samples, and every
          figure of the corner run
      * - ``selftest``
        - 303 s
        - 229 s (direct), 307 s in a later ``signoff sim`` run beside three other runs
        - ``conformance_pct`` 0.9159 and 0.8787, ``slope_error_pct`` 2.2764 and 2.2787, ``vout_vcm_1ua_mv``
          -1.234 in both
      * - ``chain``
        - 94 s
        - 47 s (direct, just after), 68 s in a later ``signoff sim`` run
        - ``conformance_pct`` 0.0591 and 0.0592, ``slope_error_pct`` 2.3345 and ``vout_vcm_1ua_mv`` -1.226 in
          both
      * - ``stress``
        - 305 s (slow: 308 s)
        - 220 s (slow: 194 s direct)
        - ``vce_max_v`` 0.7913 and 0.7914 (slow: 0.9642 in both, 0.96423 V and 0.96422 V)
      * - ``ringing``
        - 158 s (fast: 157 s)
        - 75 s (fast: 70 s)
        - ``overshoot_10n_pct`` 0.044 and 0.043, ``overshoot_10u_pct`` 3.827 in both (fast: 0.052 and 0.051,
          4.045 in both)
      * - ``sink_step``
        - 116 s (fast: 107 s, slow: 109 s)
        - 78 s (fast: 79 s, slow: 82 s)
        - ``overshoot_pct`` 8.736 in both (fast: 18.635, slow: 10.232, in both)

   Scaled to the CI run, these changes save about 2 100 CPU seconds, about 13 %, so the quarter that was aimed at
   is not reached. The rest of the time lies in the supply ramps and the logic edges, which none of these
   changes touch. Starting ``trim`` from an operating point at code 000, with the guesses of
   ``benches/nodeset.inc``, instead of from a supply ramp gave the same eight levels within 0.06 uV in 86 s
   against about 105 s (sample 1's deck, direct), but it changes how the testbench starts and was not
   adopted.
   With these changes and the flat law's walked guesses (which ended the fast corner's time-out), the clean-clone
   run of ``.ci/run`` at 106e0ad took 27 min 11 s, of which ``signoff/twilog.toml`` took 1603 s. The next
   clean-clone run, at 64cd3fa with the prober's supplies ramped in 20 us, took 34 min 14 s (2027 s for
   ``signoff/twilog.toml``). Its testbenches used 14 900 CPU seconds in all, 4 700 in ``dac``, 3 300 in
   ``trim`` and 3 000 in ``flat_slope``, and the last to finish were the three ``flat_settle`` runs of about
   370 s each, started 1 600 s into the run. So the aim of 30 minutes is not held with margin, and the supply
   ramps of ``trim`` and of the prober and the two transients of ``flat_settle`` are the next to shorten.

The trim testbench stepped at 0.1 us through settled codes
   ``trim`` capped its time step at 0.1 us for 220 us. It now runs at 0.5 us and holds each code after the
   first for 15 us instead of 20 us. A code settles to within 10 uV 5.2 us after its step (sample 1 at tt), so
   the window over the last 5 us of a slot starts 10 us after the step. The levels of all eight codes moved by
   0.01 uV or less at tt and at samples 1 and 2, against a margin of 0.7 mV in ``intercept_spread``, and by
   0.02 uV at fast and 0.08 uV at slow, where ``trim_step_max`` has 1.5 mV of margin. The runs at fast and slow
   took 84 s and 94 s against 106 s and 109 s.

A flat slope sample ran the law at 0 C and 70 C
   A mismatch sample of ``flat_slope`` feeds only ``flat_slope_spread``, which reads the trimmed slope at 27 C.
   signoff sets ``SIGNOFF_SEED`` to the sample's number in a sample run and leaves it empty in a corner run (the
   environment printed from a run of a command testbench), so a sample now runs the prober's procedure and the
   law at 27 C and skips the walks to 0 C and 70 C and the laws there. It prints ``strim_code``,
   ``trimmed_error_27c_pct`` and ``slope_27c_mv``. A corner run is unchanged. Samples 1 and 2 gave the same
   codes (0) and trimmed errors (0.3141 % and 0.3280 %) as before, and the corner run at tt the same figures.

DAC codes in Gray-code order
   ``dac`` now visits the codes of each range in Gray-code order, so that one bit and one level shifter switch
   at each step instead of up to five. The post script reads back the code that ``w_code`` held in each slot and
   refuses a record whose slots do not follow the order (``codes_in_order`` in ``twilog/measure.py``). The
   steps are larger in current (up to 16 LSB), and on the 320 nA range they leave a slow tail, so the readings
   of sample 1 differ from the counting order by up to 0.0068 LSB and its DNL by up to 0.0073 LSB (0.0056 to
   0.0103 LSB), against a margin of 0.45 LSB. The 10 nA range moved by 0.00004 LSB.

The self-test, chain and stress testbenches stepped at 0.2 us
   ``selftest``, ``chain`` and ``stress`` capped the time step at 0.2 us over records of 1 ms to 2.2 ms. They now
   cap it at 1 us. The cap matters only where the circuit is quiet, because elsewhere the truncation error sets
   the step. ``chain`` moved by 0.0001 % in conformance and not at all in slope and intercept. The largest Vce of
   any device in ``stress`` moved by 0.06 mV or less at slow and by 0.1 mV at tt, against 36 mV of margin.
   ``selftest`` moved by 0.037 % in conformance (0.9159 % to 0.8787 %) because its first reading after a trim
   change has not settled. At trim 000 the reading at code 31 of the 320 nA range (850 us, 50 us after the trim
   and range change) still moves 1.4 mV in its last 10 us, and that reading moved by 72 uV.

Ringing stepped at 20 ns for 180 us at 10 uA
   At 10 uA the step of ``ringing`` settles to within 0.001 % of its size 20 us after the step at fast, so that
   record now ends at 100 us instead of 200 us, still at 20 ns. The 10 nA record keeps its 200 us and caps the
   step at 0.2 us instead of 50 ns. The overshoot at fast stayed at 4.045 % at 10 uA and moved from 0.052 % to
   0.051 % at 10 nA. A cap of 0.1 us at 10 uA was tried and read 4.724 %, so the cap stays there.

The overload sink waited 130 us before its step
   ``sink_step`` held its level from 20 us to the step at 150 us and ran to 200 us, all at a cap of 50 ns.
   The sink's gate settles to within 0.04 % of the step's size by 40 us at slow and fast, and to within 0.0001 %
   15 us after the step, so the step now comes at 80 us and the record ends at 140 us, with the cap unchanged.
   The overshoot stayed at 18.635 % at fast and 10.232 % at slow. A cap of 0.2 us was tried first and read
   18.689 % at fast.

The sign-off run stayed over the CI time
   The clean-clone run of 64cd3fa spent 4 700 CPU seconds in ``dac``, 3 300 in ``trim``, 3 000 in
   ``flat_slope`` and 1 100 in ``flat_settle``, of 14 900 in all. Four changes shorten those runs; each was
   checked against that run's figures (``signoff sim`` on this machine, beside other runs, unless marked
   "direct").

   * ``flat_settle`` moved ``flat`` and ``strim`` over 0.1 us, so the strim wave walked the pins through all 31
     codes between -16 and +15, and about 5 600 time points of each record (of 6 200 at 10 uA and 6 900 at
     10 nA) fell in the 20 us after that step.
     Each change now takes 1 ns, as in the other testbenches. A run took 63 s, 58 s and 62 s at tt, slow and
     fast against 367 s, 365 s and 383 s, and ``settle_us`` read 1.992, 3.135 and 1.374 us against 2.076,
     3.108 and 1.458 us.
   * ``trim`` starts from the operating point at code -4 and 1 uA with the shared guesses instead of a 10 us
     supply ramp with uic, holds -4 for 20 us instead of 80 us, and, its supplies being static, uses ngspice's
     own charge tolerance and a current tolerance of 1 pA instead of the sign-off's 1e-16 C and 0.1 pA, which
     are there for the supply ramps. A run took about 30 s at tt, slow and fast against 91 s, 92 s and 76 s.
     The eight levels moved by under 0.01 uV at tt and at sample 1, and ``step_min_mv``, ``step_max_mv`` and
     ``intercept_mv`` read the same to the printed digit at all three corners. With the sign-off's tolerances
     the start from the operating point alone took 88 s at tt (these runs each ran beside eight to ten others).
   * ``dac`` uses the same two tolerances in its own transients. Sample 1's deck, run directly beside a copy
     with the old tolerances, took 112 s against 236 s with 2 281 against 3 952 time points in the first range;
     the 64 levels moved by 0.00015 LSB or less, and ``dnl_low_lsb`` and ``dnl_high_lsb`` of samples 1 and 2
     read 0.0835, 0.0556, 0.0259 and 0.0171 against 0.0835, 0.0556, 0.0259 and 0.0172.
   * ``flat_slope``'s prober readings start from an operating point (see "The prober's readings start from an
     operating point" below), about 25 s a reading against 60 s to 100 s. Samples 1 and 2 picked code 0 and
     read 0.3208 % and 0.2741 % at 27 C, as before.

   A looser tolerance was also tried in ``flat_settle`` and not kept: it took 39 s against 63 s at tt, but one
   settling time moved from 0.92 us to 1.53 us with the coarser time points.

   The clean-clone run of ``.ci/run`` at f4cbd32 then took 19 min 2 s, of which ``signoff/twilog.toml`` took
   1109 s, and its testbenches used about 8 300 CPU seconds (``dac`` 3 100, ``trim`` 940, ``flat_slope`` 940).
   Every worst figure of the README's results table matched the run of 64cd3fa except ``flat_settle``
   (above). Of the 48 DNL figures of the 24 ``dac`` samples, six of the 320 nA range moved by 0.0001 LSB, and
   none of the 10 nA range moved.

Emitter clamp, overload path and the drawn core
-----------------------------------------------

Clamp threshold followed the trim
   The first cut's clamp compared ve with vcm less Iaux through Rx, and Iaux follows the trim. At the fast corner
   and trim +3 the sense device Mc carried 0.50 of what its sink can take at 10 nA, with ve only 77 mV below the
   threshold (``clamp``), so the clamp could act inside the range. Mc also sat in moderate inversion, so its
   current fell e-fold only every 68 to 79 mV. This was the first attempt (PMOS comparator, Rx at 205 kOhm).

An npn comparator against a replica stopped the fast corner
   The second attempt sensed ve with an npn pair whose reference side took its threshold from a replica of Q1 at
   an untrimmed current, as the plan proposes. At tt it left a ratio of 0.013 at 10 nA, but at the fast corner no
   operating point of the whole circuit converged, and at power-up the sense npn saturated while ve sat above its
   collector, so the comparator never fired and vout stayed at the rail at 10 nA (``chain``, tt, 664 %). The
   first cut's clamp was restored.

A current-sensing clamp engaged too late
   The third attempt at the clamp sensed Q1's current with a quarter-size copy Qs (base on vcm, emitter on ve),
   whose collector current, mirrored 160 times, met a 20 nA sink. The ratio at 10 nA came out 0.057 at fast,
   but at the trip Qs carries only 0.125 nA, and the PMOS diode of the mirror lets its current die away only as
   C kT/q over time once Qs turns off. After the -1 uA input at slow the clamp took over 100 us to act, while
   ve and a1out ran to the rail. A PMOS follower as the clamp output could not pull a1out below 1.1 V, so at
   power-up ve stayed above vcm and A2 drove Q2 into saturation. With an inverter and the NMOS output instead,
   the clamp never engaged at power-up (cmp stayed at 0 V), and the output reached 10 nA only after 671 us
   (``chain``, tt, schematic). The copy was taken out.

A threshold proportional to absolute temperature was too deep when cold
   Taking Rx as a trimmed copy of the bias core's PTAT resistor made the depth Iaux*Rx independent of the trim,
   and the ratio met its row at every corner (0.033 at fast). But the depth grows with temperature while Q1's
   Vbe falls, so at slow the margin to the 10 nA point was 0.375 V, and after the -1 uA input the output took
   over 499 us to recover (``stress``, slow, schematic), because a1out must travel that far at 10 nA over Cf.

Clamp threshold from a replica of Q1
   The clamp now compares ve, shifted down by 2*Iaux through Rs (a trimmed copy of the PTAT resistor), with
   xclamp, the emitter of a replica npn13G2 at Iaux. The replica follows Q1's Vbe over process and temperature,
   and the PTAT shift makes up the replica's higher current density, so the margin at 10 nA stays between
   0.14 V and 0.19 V at every corner and trim code, and the comparator's devices sit in weak inversion.
   cmp can rise no higher than vs, about 0.7 V when clamped. With the first cut's Mo (4 um) and Mhn (1 um)
   the clamp therefore held ve 0.13 V above its trip, the sum hold stayed off, and the output waited at the
   rail. Mo is now 60 um wide and Mhn 20 um wide. On the extracted core the ratio at 10 nA is 0.033 at fast,
   0.028 at tt and 0.022 at slow (``clamp``), and the output recovers from -1 uA in 351 us at tt and 357 us
   at fast (``stress``).

A slow integrator on the overload path stopped loop_log at fast
   The overload device across RE gave the log loop 19 deg at 100 uA (``loop_overload``, tt). The first attempt,
   a sink from ve driven by an integrator on a 1/34 replica of that device, kept it near 0.34 uA and gave 71 deg
   at 20 uA and 53 deg at 100 uA at tt. It was taken out again, because with it ngspice found no operating point
   for ``loop_log`` at the fast corner and trim 000, and for ``loop_overload`` at slow and fast above 10 uA.

A filtered overload sink keeps the loop zero low
   Mov stays on its static bias as the fast path. A 1/34 copy of its current, mirrored onto a capacitor Cs,
   drives a sink from ve to ground, which takes the steady overload from Mov, so at crossover ve sees RE and
   a Mov running below 1 uA. With Cs at 2.5 pF the log loop had -14.9 deg at 100 uA and with 5 pF 63 deg (tt,
   schematic). With 10 pF the sink's gate overshot 31 % after a 10 % step down at 100 uA at fast
   (``sink_step``, schematic), about what a loop at 30 deg of margin gives. Cs is now 15 pF, and the release
   limit rose from 6 uA to 9 uA to drain it as fast as before. Without leaks on the copy's nets, replica and
   sinkgate floated at femtoamperes below 10 uA, and ``loop_log`` at tt needed the transient fallback at every
   trim code. Two leaks (about 9 nA and 42 nA) now hold them until Mov carries about 0.3 uA. On the extracted
   core the log loop has 62.9 deg at 100 uA at fast, 64.8 deg at slow and 65.6 deg at tt (``loop_overload``).

The overload sink held its current after the input fell
   After a step from 100 uA to 20 uA the sink still carried the old current, Q1 saturated, and its Vce reached
   1.09 V at tt. A release from a1out, limited to 2 uA, gave 0.825 V at tt but 1.27 V at slow, because there vcm
   fell with sum and a1out never rose, so the release never fired. Raising the limit to 6 uA gave 1.29 V. A
   second release, fired by a PMOS that senses sum a threshold below vcm (Q1 saturating), now drains the
   capacitor too. With Cs at 15 pF and the 6 uA limit, Q1's Vce reached 1.067 V at slow, so the limit is now
   9 uA. Q1's largest Vce is 0.983 V at slow and 0.817 V at tt (``stress``, extracted core), against the 1 V
   row, so this is the thinnest margin of the design.

vlog overshot a fast step by 10 %
   In the ``ringing`` step at 10 uA, ve overshot by 1.4 % but vlog by 10.35 % at fast (9.55 % at tt, 9.37 % at
   slow, extracted core). The excess came from the reference loop, not the log loop. A2 and the capacitor at ref
   are two integrators, and while vlog lags a fast step of ve, the capacitor's charge must be paid back by an
   overshoot of roughly the ratio of the RC zero to the loop's crossover (265 kHz against 1.4 MHz at 10 uA, fast).
   The zero resistor is now 30 kOhm instead of 15 kOhm. vlog overshoots by 3.95 % at fast, and the reference
   loop's phase margin rose from 55.0 deg to 77.1 deg. The cost is 57 um2 of rppd, a gain margin of 20.4 dB
   instead of 23.8 dB at the loop's highest crossover (5.4 MHz, 10 uA, trim +3, fast), and 1.98 us instead of
   1.72 us for vlog to settle to 1 % after the step.

Q1's collector-emitter voltage is its own Vbe
   Q1 runs with its base on vcm and its collector on sum, which A1 holds at vcm, so its Vce is its Vbe. The
   largest figure, 0.835 V at slow (``stress``, schematic), comes at the 100 uA overload, against the 1 V row
   and the 1.4 V BVceo. Lowering it would take a collector below vcm, which would need a second reference and
   leave Q1 nearer saturation at 10 uA and 70 C, so it is kept.

A fast overload step outran A1 and the overload sink
   With the input stepped from 1 uA straight to 100 uA in 1 us, Q1's Vce peaked at 1.729 V at slow, 1.132 V at
   tt and 0.828 V at fast (``stress_flat``, extracted core, before the fix). A short deck with the same step
   after 150 us at 1 uA showed why (slow, schematic core, 1.689 V). A1 slews a1out at about Itail/Cc, so a1out
   took 0.9 us to fall from 0.81 V to where Mov conducts, and meanwhile ve fell only 0.1 V while the input
   charged sum to 0.92 V above vcm. The sink then overshot as its gate caught up, Q1 saturated (Vce 0.14 V),
   and Vce rebounded to 1.19 V.

A comparator on sum takes the first microsecond of the step
   A PMOS pair at twice A1's bias compares sum with vcm. Its vcm side, less a threshold of half the tail, feeds
   an NMOS diode, and Mfast, a 1:60 copy from ve to ground, pulls ve down, so that Q1 itself takes the input
   until A1 has brought a1out down to Mov. The current leaves ve, so it does not pass through Q1's collector
   and the law does not see it. The pair's gates draw no current from sum in the kit's model, and Mfast
   leaks 7 pA at tt and 0.7 nA at fast from ve while sum sits at vcm. The path was sized in the short deck at
   slow on the schematic core. A 1:4 pair sits in moderate inversion and tripped only about 100 mV above vcm,
   so the pair became 1:2.

   .. list-table::
      :header-rows: 1

      * - Pair, tail, mirror
        - Q1's largest Vce after the step
        - Result
      * - 1:4 (5 um, 20 um), ib, 1:60 on 30 um
        - 0.926 V
        - Mfast peaked at 39 uA, its limit
      * - 1:4 (15 um, 60 um), 2*ib, 1:40 on 40 um
        - 0.908 V
        - Mfast peaked at 42 uA
      * - 1:2 (20 um, 40 um), 2*ib, 1:80 on 80 um
        - 0.858 V (0.801 V at tt, 0.726 V at fast)
        - by hand, the diode's pole lies near the path's own crossover
      * - as above, 1:80 on 40 um with a 0.5 um diode
        - none
        - the transient had not finished after 11 minutes of CPU time and was stopped
      * - 1:2, 2*ib, 1:40 on 40 um
        - 0.883 V
        - 16 mV above the 1:60 mirror
      * - 1:2, 2*ib, 1:60 on 60 um
        - 0.867 V (0.806 V at tt, 0.728 V at fast)
        - kept

   With the kept size drawn, Q1's largest Vce after the step is 0.863 V at slow, 0.802 V at tt and 0.725 V at
   fast (``stress_flat``), and the stepped overload in the same testbench gives 0.845 V at slow instead of
   0.965 V. ``stress`` gives 0.846 V at slow and 0.721 V at fast. The path costs its 10 uA tail, and the supply
   current at tt is 0.193 mA (``idle``). These runs are ``signoff sim signoff/twilog.toml BENCH --corner C
   --samples 0`` with the extracted core.

   The pair's gates on sum move the sink's loop a little. ``sink_step`` at fast reads 18.88 % on the extracted
   core, against 18.64 % in the last whole sign-off run. In the testbench's own deck at fast with the schematic
   core it reads 15.01 % against 14.85 % without the path, 15.00 % with only Mfast left out and 14.86 % with
   only Mfast's drain on ve.

A slow supply ramp with sensor current overstressed Q1
   The start-up, stress and Vce testbenches ramped vdda in 10 us with 10 nA or 1 uA at the input, so a slower
   ramp with a larger sensor current was never simulated. With vdda ramped over 500 us at slow and 10 uA at the
   input from the start, Q1's Vce peaked at 1.91 V and Q2's at 1.21 V (``signoff sim`` of a ramp deck, extracted
   core). Until the bias core starts, near vdda = 1.7 V, A1 and the overload paths are unbiased and nothing
   sinks the sensor current, so it charged the input pin to about 0.45 V above vdda through the junctions there
   while ve sat near 0.5 V. Once the core started, the loops did not regulate until vdda reached about 2.2 V,
   vcm overshot to 1.8 V, and A1 pulled ve down while the pin was still at 2.7 V. A 10 us ramp starts the core before the pin has charged far, which is why the old testbenches
   passed.

A power-up hold keeps every npn near its Vbe
   The core now holds its input until the supply is ready. A detector compares vdda against 2 Vbe at 1 uA plus
   a PMOS Vsg and sets ``ready`` near vdda = 2.35 V at slow and trim 000, and ``ready`` stays high at every trim
   code once the supply is up (``settle`` at every corner). A second detector reports
   ``nocore`` until Iaux flows. Before the core runs, an NMOS takes sum to ground, and a PMOS holds the pin
   under about 1.2 V while vdda is still below an NMOS threshold. Once the core runs, a wide NMOS ties sum to
   ve while ``notready`` is high, so that the input current reaches the clamp through RE and Q1's Vce stays
   near zero, and a weak PMOS keeps ref at vcm, so that the reference loop's capacitor is charged when the hold
   lets go. After ``ready`` rises, 0.1 uA takes ``notready`` from vdda to ground over about 40 us, and the sum
   switch opens some 10 us to 20 us into that fall.
   Each attempt below was a ramp deck at slow on the schematic core, with vdda over 500 us and 10 uA at the
   input unless the row says otherwise, and the largest Vce of Q1 and Q2.

   .. list-table::
      :header-rows: 1

      * - Hold
        - Largest Vce
        - Result
      * - PMOS shunts from sum and ref to ground, released by a detector whose gate sits on vcm
        - Q1 0.993 V
        - vcm is low while the core starts, so the hold let go at vdda = 1.77 V
      * - the detector's gate on 2 Vbe, sum and ref to ground until 20 us after ready
        - Q1 0.805 V, Q2 0.813 V
        - ref rose slowly on Iref after the release while vlog sat at ground, and Q2's base-emitter junction
          was reversed by 1.40 V against its 1.0 V BVebo
      * - sum tied to ve, ve to ground until the core runs, no hold on ref
        - Q1 0.969 V, Q2 1.003 V
        - ve fell before the sum switch conducted, at vdda = 0.84 V, and ref rose to 1.98 V with A2 out of range
      * - sum to ground through one NMOS until the core runs, sum tied to ve, ref held at vcm
        - Q1 0.715 V, Q2 0.717 V
        - that NMOS leaked 6.5 pA out of sum at fast with its gate 50 mV above ground
      * - the same with an NMOS stack to ground
        - Q1 0.715 V, Q2 0.716 V
        - 10 nA with a 100 us ramp stopped advancing after the release, with sum, ve and a1out oscillating
          while the switch opened slowly
      * - as above, the fast path held off by ``notready``
        - none at 10 nA and 100 us
        - the same oscillation
      * - as above with the delay capacitor's bottom plate on vdda
        - Q1 0.742 V, Q2 0.849 V
        - 10 nA with 150 us and 200 us ramps did not finish, and the stack's middle node floated in the
          operating point, which failed in ``law`` at fast and 27 C on the extracted core
      * - a sharp release from two inverters, the fast path held off for some microseconds more
        - Q1 0.876 V at 10 uA, 0.925 V at 1 uA with a 1 ms ramp
        - 10 nA with ramps of 300 us and 1 ms, 100 nA with ramps of 500 us to 2 ms and 10 nA at tt with a
          10 us ramp did not finish: the loop rang with the clamp once the fast path was free
      * - the same with the fast path also held off while the clamp acts
        - none
        - the 100 nA cases and 10 nA with 300 us and 500 us ramps did not finish
      * - the slow release, a release capacitor of a quarter the size
        - Q1 0.793 V
        - 10 nA with a 100 us ramp, 100 nA with a 50 us ramp and 10 nA at fast with a 10 us ramp did not finish
      * - the slow release with the 1.35 pF capacitor (kept)
        - Q1 0.811 V, Q2 0.849 V over 72 ramp and level runs
        - 10 nA with ramps of 150 us and 200 us at slow had not finished after 5 minutes, against about
          2 minutes for a finished run

   The supply detector's tail first took 3 uA from the op-amps' bias. At slow and trim code -4, where that bias
   is 0.56 of nominal, it no longer beat the 1.3 uA leak, ``ready`` sat at 1.08 V with vdda at 3.0 V, and the
   hold took the input again after each change to that code (``settle``, schematic core, found while the
   operating-point guesses were regenerated). The tail is now 6 uA, 3.4 uA at code -4, and ``ready`` stays
   above 2.9 V at every code and corner in the same testbench.

   The kept hold's two unfinished runs were run again, to 300 us with the 150 us ramp and to 350 us with the
   200 us ramp, with the clamp's nets written out. After the release the log loop did not settle at all: sum
   swung 0.2 V about vcm, ve 0.5 V and vout from rail to rail every 2 us to 3 us, to the end of each run and
   long after ``notready`` had reached ground. The emitter clamp's ``cmp`` stayed between 0.64 V and 0.79 V
   throughout. Each time A1 lifted ve, vs passed xclamp for a few hundred nanoseconds, and Mc charged ``cmp``
   at microamps, while only Mi's 0.1 uA discharged it. Mo therefore kept sinking at A1's output while Q1
   conducted, and A1 overshot each way. The ringing was the same with reltol at 1e-5 (150 us ramp, to 180 us),
   and it went on with the fast path taken out. With Mo taken out it did not arise, and ve rose to 2.3 V as
   with no clamp at all. The earlier cuts' unfinished cases were not run again.

   The cmp capacitor (0.15 pF) is gone, and a weak diode-connected NMOS on cmp drains what Mc puts there
   above the level at which Mo sinks all of A1's current. Mo is 4800 times the diode in W/L, so the diode
   takes under 10 nA while the clamp holds, and it is off with cmp near ground in normal operation, which
   leaves the threshold, the clamp ratio and the level at which the clamp holds ve where they were (ve
   within 8 mV during the hold at slow). With the diode alone the loop still rang in both cases. With both,
   the 150 us and 200 us cases at slow rang for 20 us at most after the release and settled, and 10 nA at fast
   with a 200 us ramp settled without ringing.

   Other cuts tried on the same three cases, each with its figure:

   .. list-table::
      :header-rows: 1

      * - Change to the clamp
        - Result
      * - Mi three times as wide (0.3 uA)
        - all three settled, but the trip moved n kT/q ln 3 deeper and ve held 81 mV higher while clamped;
          ``flat_swing`` read 3.02 % at slow, and the output at 10 nA took 499 us instead of 388 us to come
          within 3 % after a 10 us ramp at slow (``signoff sim``, extracted core, and the ramp deck)
      * - Mc and Mi both three times as wide
        - the slow cases settled, but at fast the loop still rang at 260 us, where the first cut settles
      * - a quarter-size cmp capacitor
        - the 150 us case settled and the 200 us case rang on
      * - a 1:1 or 1:5 copy of the fast path's diode discharging cmp while sum is above vcm
        - the 200 us case rang on, and the 150 us runs stopped at 85 us on a time step too small at ref
      * - a diode-connected NMOS of W/L 1/4 on cmp
        - all three settled, but ve held 70 mV higher while clamped

   With the diode, the ramp deck ran ramps of 10 us, 50 us, 100 us, 150 us, 200 us, 300 us, 500 us and 1 ms
   with 10 nA, 100 nA, 1 uA and 10 uA present from the start at tt, slow and fast (96 runs, schematic core),
   and every run finished. The largest figures were 0.794 V for Q1 (slow, 10 us ramp, 10 uA), 0.771 V for Q2
   (slow, 50 us ramp, 10 nA, as the core starts) and 0.763 V for every other npn, and no base-emitter junction
   was reversed by more than 0.66 V. With 10 nA and the deck run for 1 ms after ramps of 10 us, 150 us and
   1 ms, the output came within 3 % of its final value at most 389 us after vdda passed 2.5 V (slow, 10 us
   ramp; 388 us before the change to the clamp).

   The same deck with the current rising with vdda over the ramp (0 to its value) ran the same 96 cases, and
   94 finished, with at most 0.715 V for Q1, 0.771 V for Q2 and 0.763 V for every other npn. Slow with 10 nA
   and a 200 us ramp rang as before from the release at 200 us to the end of a 300 us cut of the run, with
   Q1's Vce up to 0.845 V and Q2's up to 0.783 V, so the diode does not remove the ringing there. tt with 1 uA
   and a 200 us ramp stopped at 87 us on a time step too small at the bias core's Q1, as the core started.
   Both cases finish with the clamp's Miller capacitor (the note that follows).

   The hold costs about 4 uA of supply current at tt. The stress testbench ends with both supplies ramped over
   500 us and 10 uA at the input, and gave 0.715 V, 0.749 V and 0.694 V there at tt, slow and fast
   (clean-clone sign-off run of 871ad7d, extracted core).

An overload step while the hold let go drove Q1 to 3 V
   The sum switch opened some 10 us to 20 us into the fall of ``notready``, but an NMOS on ``notready`` held the
   fast overload path's gate at ground until ``notready`` fell below an NMOS threshold, some 30 us later at slow.
   In that window the log loop was free and the fast path off, and ve still sat a few hundred millivolts under
   vcm, where the hold had left it with Q1 off. A step from 10 nA to 100 uA in 1 us then charged the input pin
   above vdda before A1 and the overload sink caught up. With a 10 us ramp of both supplies and 10 nA rising
   with them, Q1's Vce peaked at 2.81 V to 3.02 V for steps starting 30 us to 55 us after the ramp's start,
   and at 0.98 V at 60 us (``signoff sim`` of ``stress`` at slow, extracted core). The stress testbench had
   stepped the input only hundreds of microseconds after power-up, and its cold start holds a constant current,
   so no step fell inside the release. It now also steps the input from 10 nA to 100 uA at nine times from
   30 us to 70 us after a 10 us ramp, and ``npn_vce`` takes the largest Vce of those runs too.

   With that NMOS taken out the fast path took the step (Q1 0.896 V at 45 us), but the release rang in every
   slow case with 10 nA and a 150 us or 200 us ramp: a swing near 2 MHz grew as the sum switch opened, and
   vout then swung from rail to rail. It grew while Q1 was still off and the emitter clamp held ``cmp`` high,
   so the loop that oscillated was the clamp's (ve, vs, Mc, ``cmp``, Mo, a1out, RE), closed round A1's output
   with no transdiode in it, and the fast path drove it further. With the NMOS the same loop had rung in one
   of those cases (then the open item ``powerup_low_current``). A 0.2 pF capacitor from ``cmp`` to a1out, across
   Mo, now splits the poles at ``cmp`` and a1out, and the NMOS is gone, so the fast path is free whenever the
   loop is. Each cut below ran the two slow ramp cases with 10 nA rising with vdda (150 us and 200 us ramps)
   and two or more steps from 40 us to 52 us after a 10 us ramp, at slow on the schematic core (a ramp deck
   outside the sign-off), and gives the largest Q1 Vce of the steps.

   .. list-table::
      :header-rows: 1

      * - Cut
        - Ramp cases
        - Step
      * - the NMOS as it was
        - the 200 us case with current rising rang
        - 3.004 V
      * - no NMOS
        - both rang, and both with the current present from the start
        - 0.899 V
      * - the NMOS through a sink of 1, 2, 3 or 4 Iaux, which raises the fast path's threshold while
          ``notready`` is high and takes that current from its output
        - rang with 1 Iaux (150 us); settled with 2 to 4
        - 0.940 V, 1.177 V, 1.793 V and 2.650 V
      * - no NMOS, and a PMOS on sum beside Mfb switched in while ``notready`` is high, so that the pair is
          1:8, 1:12, 1:16 or 1:22 against vcm's side there
        - rang at 1:8; settled at 1:12 to 1:22
        - 0.960 V, 0.977 V, 0.989 V and 1.002 V
      * - no NMOS, 0.2 pF from ``cmp`` to ground
        - both rang
        - 0.898 V
      * - no NMOS, 0.1 pF from ``cmp`` to a1out
        - settled
        - not run
      * - no NMOS, 0.2 pF from ``cmp`` to a1out (kept)
        - settled
        - 0.899 V

   With the kept cut the ramp deck (schematic core) stepped the input from 10 nA to 100 uA in 1 us, 10 nA
   rising with vdda, at tt, slow and fast: at 11 times from 20 us to 80 us after a 10 us ramp, at 9 times from
   80 us to 170 us after a 100 us ramp, and at 700 us, 800 us and 1 ms with a 1 ms ramp (69 runs). Q1's Vce
   peaked at 0.900 V at slow, 0.844 V at tt and 0.773 V at fast, against 0.877 V at slow for the step at 1 ms,
   long after the release. ``stress`` at slow on the extracted core read 0.898 V at 40 us and 0.875 V at 70 us
   (``signoff sim``). Without a step, 54 runs with the current rising with vdda (ramps of 10 us, 50 us, 150 us,
   200 us, 500 us and 1 ms, 10 nA, 1 uA and 10 uA, every corner) and 18 with it present from the start (ramps
   of 10 us, 200 us and 1 ms, 10 nA and 10 uA) all finished, with no swing left on sum over their last 20 us,
   and no npn above 0.789 V. The case that rang and the case that stopped on a time step under
   ``powerup_low_current`` are among them. ``clamp`` (ratio 0.0258, 139 mV of margin), ``ringing``,
   ``sink_step``, ``startup``, ``chain`` (power-up at 10 nA in 399 us), ``loop_log``, ``loop_overload`` and
   ``stress_flat`` at slow on the schematic core met their rows. With 10 nA present from the start and the
   deck run for 1 ms after ramps of 10 us, 150 us and 1 ms at every corner, the output came within 3 % of its
   final value at most 392 us after vdda passed 2.5 V (slow, 10 us ramp).

   The fast path now meets the release itself. With 1 uA present at slow and a 10 us ramp, sum rose 75 mV
   above vcm as the switch opened (57 mV with the NMOS), the fast path tripped once (its gate at 0.74 V), and
   vcm dipped 26 mV through the transdiodes' base current (the ramp deck, schematic core). In the clean-clone
   run of 871ad7d the bias block's own ``startup`` run (extracted bias core, schematic log core, 1 uA) saw Iref
   dip to 0.634 uA and return within 0.2 us at 34.7 us, long after it had settled at 12 us, so its row
   ``startup_extracted`` read 34.85 us against 9.45 us before, within its 50 us. The whole-circuit ``startup``
   (extracted log core) read 8.52 us in the same run. The overshoot at the release was not reduced.

   In ``stress`` at slow (schematic core) the run stepped at 55 us stopped at the step, with a time step too
   small at the bias core's Q2 and the time step capped at 1 us. Capped at 0.5 us it ran through, so the step runs
   use that cap.

Shorted npn dummies stopped the extracted core at fast
   The drawn transdiode row has an npn dummy at each end with every terminal on vss. LVS drops them, but in the
   extracted netlist they stopped every operating point at the fast corner. ``make extracted`` drops them from
   the simulated netlist, and adds selft=0 to every npn13G2, whose extracted form carries Nx alone.

Drawn blocks
------------

Every block is drawn by its own script on one shared row module (``layout/rows.py``). Figures here come from
``signoff sim`` of the block's own configuration with that block extracted and every other block as its
schematic, unless the note says otherwise.

Two KLayout runs at once deleted each other's PCell modules
   In one clean-clone run, the build of a planted fault in the output buffer (``make layout-outbuf``) stopped
   in the kit's PCell library, which found its preprocessed module gone from the temporary folder
   (FileNotFoundError on bondpad_code_pre.py) while other KLayout runs of the same sign-off were starting. The
   library writes those modules there under fixed names and deletes them after loading. Each KLayout run of
   the Makefile now gets a temporary folder of its own. Twelve runs started at once, three ``make -j4`` of four
   blocks side by side, then all finished; six plain runs at once without the change had not shown the fault
   either, so the fix is checked only against the run that failed.

The thin-oxide PCells drew each strip twice
   The level shifters' input inverters are the kit's thin-oxide pmos and nmos. Their PCells draw every Metal1
   strip and poly finger twice, so the row module counted four strips on a one-finger device and gave the source
   strip a drain stub too. LVS found every inverter output shorted to vddd. The row module now drops repeated
   shapes before it assigns the pins, which leaves the log core's GDS unchanged.

A thin-oxide gate could not take its contact
   With l = 0.13 um the gate strap was narrower than its contact (Cnt.g, M1.a), flat via pads on strips 0.51 um
   apart stood 0.15 um apart (M1.b), and the gate stub between the two strips' stubs broke M2.b. The strap is now
   widened to enclose its contact, the vias on such strips stand upright, and the gate is led out past the last
   strip (``GATE_PAST_STRIPS``, set by the block's script).

The vddd detector's long PMOS lay too far from a well tie
   Four 20 um PMOS in series between two ties put the middle of the chain more than 20 um from a tie (LU.a). A
   tie now stands between each pair.

Wide resistors lost their pins
   The row module took any Metal1 box wider than 1 um for a strap between segments, so the 5 um wide rhigh and
   rppd of the flat network lost both end pads. A strap is now a box that covers the centres of other pads.

A thick-oxide gate stub ran too close to its strips
   On the 0.4 um HV PMOS of the output buffer's switches the gate stub between two strips stood 0.19 um from
   theirs (M2.b, 18 markers). A block can lead each such gate out past its device's last strip.

Merged resistor joints left guesses on missing nets
   LVS and the extraction merge series resistors, so the joints between the buffer's Rf halves (f1, f2) had no
   net in the extracted buffer, and their guesses, written as expressions of vdd, stopped ``loop_buffer`` at slow
   with a syntax error. The script labels f1 and f2, and every guess inside a drawn block is now a plain number,
   on which ngspice only warns when the net is missing.

Segmented PTAT pieces added contact heads
   Each serial rppd segment of the bias core's string extracts as a resistor with its own heads (about 35 Ohm an
   end), which would have raised the string by about 1.3 %. The schematic lists every segment, each shortened so
   that the pieces keep their resistance, within 0.013 % of the kit's model at 27 C.

Long PMOS and spread switches lay far from their ties
   The bias core's 50 um start-up PMOS were more than 20 um from a well tie (LU.a), and its trim switches, spread
   under their taps, more than 20 um from a substrate tie (LU.b). Each PMOS is now two 25 um halves with a tie
   between them, in schematic and drawing, and a tie stands beside each switch. The DAC's 103 um mirror parts
   met LU.b in the same way, and a tie now stands beside every part.

Long NMOS lay far from a substrate tie along their length
   The middles of the bias core's 45 um wide sink mirrors (xnm1, xnm3, xnm4) and of the log core's 40 um long
   NMOS (xmln, xmrla, xmrlb) lay more than 20 um from every substrate tie (LU.b), since their rows had ties only
   at the ends of each group. The kit's deck passes a device whose N+ Activ touches the grown tie region anywhere,
   so the sign-off DRC showed none of the six places. A tie strip now runs between the bias core's two NMOS rows
   and under each of those two log-core rows (``tie:LENGTH`` in ``layout/rows.py``). No check in CI reads the rule
   part by part; the drawings were measured so with a script outside the project (no part of N+ Activ outside
   NWell more than 20 um from a tie, and none of P+ Activ in NWell from a well tie, in every drawn block).

Thick-oxide gaps between rows
   One thick-oxide shape a row left gaps under 0.86 um between the DAC's rows (TGO.e). The DAC draws one shape
   over all its rows.

A DAC group drain beside the unit gate
   On the extracted DAC the high range's DNL read 0.244 LSB at tt with no mismatch, against 0.007 LSB on the
   schematic. The g4 track ran beside pg in every array channel (275 fF), so each switching of group 4 kicked
   pg by about 25 mV, and the single high-range diode had not recovered within its 10 us slot. The row module
   can rank a channel's tracks, and the DAC puts pg on the top track with vdda between it and the group drains,
   which leaves 9 fF and 0.023 LSB. The same ranking puts sum on the bottom track.

Device probes read zero in drawn blocks
   The extraction renumbers a block's MOS, so the probes of the bias core's Iref device (``startup``, ``idle``,
   ``idle_flat``) and of the DAC's T-switch (``dac``) would read zero. Iref is now read across the PTAT string's
   fixed head piece against a copy of that piece in the testbench (0.8283 uA against 0.8262 uA from the device
   at slow, the difference being Q2's base current). The withdrawn DAC drawing read the DAC's output as the
   difference of its own supply currents, with its vdda and vss brought out through zero-volt sources in the
   testbench's copy of the top level (within 0.14 pA a code of the old probe on the schematic). With the DAC
   undrawn, ``dac`` reads its T-switch again, and prints the leakage into sum with test mode off.

Guesses on the kit's inner device nodes stopped the reference loop at slow
   With every drawn block's inner nets guessed under both names, ``loop_reference`` at slow in the reference
   leg's own configuration (the leg extracted, the bias core as its schematic) failed gmin and source stepping
   and the transient operating point at trim 000 and 10 uA, on the bias core's Q1. The same deck converged with
   the leg as its schematic and with every block extracted, and it also converged with either the A2 guesses or
   the guesses on the kit's inner device nodes (npn substrate and thermal nodes, resistor and MIM inner nodes)
   left out, so the failure lay in the starting point rather than in the circuit. The inner nodes of the kit's
   devices now get no guess, because the kit's models settle them and the extraction names them otherwise.
   The margin then reads 75.2 to 75.6 deg at the three corners.

The reference leg's capacitor fault latched at slow
   With the capacitor on vlog (the whole circuit's planted fault) and only the leg extracted, the operating
   point at slow latched, so that the loop gain read 2.4e-5 at 1 kHz and the phase margin could not be
   measured, which is no catch. The loop testbench also started each trim code from the guesses alone, and a
   milder change (one capacitor plate of five) left its operating point at slow, trim -4 and 10 uA on
   ngspice's transient fallback. The testbench now walks the trim code and the input from one converged point,
   which gives the same margins (75.2 to 75.6 deg). The leg's own configuration plants the capacitor drawn on
   ref instead, past its resistor, which reads -2.5 to -1.2 deg at the three corners, and the capacitor on vlog
   stays with the whole circuit, whose operating point does not latch (-65.2 to -64.6 deg).

Every block extracted stopped the whole circuit at slow
   With every drawn block extracted in the whole circuit's configuration, the clean-clone run took 120 minutes.
   At slow the block harness's operating points fell back to ngspice's transient one (``clamp`` and
   ``law_trim`` ran past 30 minutes, ``trim`` read a 1377 mV step and ``ringing`` found vout - vcm at 1062 mV at
   10 nA), ``flat_slope`` ran past 20 minutes at tt, and ``flat_slope_spread`` read 1.71 %. The same fallback
   at slow remained with every block as its schematic, and it went away when the test DAC's schematic was
   returned to its form before drawing, with the same guesses (``clamp`` at slow, three trim codes). The DNL
   notes above describe that withdrawn drawing. The cause within the DAC's changes (its mirror in parts, the
   ring of dummies and the loss of its wire loads) was not traced. The whole circuit's rows therefore simulate
   only the log core as extracted, the DAC stays undrawn, and both are open items in ``signoff/pending``.

Control logic layout
--------------------

The power grid would not fit a small core
   The logic is 40 cells, about 320 um2, but the platform's power grid sets the block's size. Its TopMetal1
   straps stopped pdngen (PDN-0185) in cores 40 um and 44 um wide, and its ring takes 16.5 um outside the core.
   A 60 um core in a 100 um die routes with no violation (``flow``). The flow places filler cells only, because
   the decap cells break rule M1.b.

The logic's layout carries no metal fill
   The stock flow's KLayout deck (``make drc`` of the flow, run once outside CI) reports 13 errors, all density
   rules taken over the whole 100 um die (active, gate poly, Metal1 to Metal5 and their fill rules). The
   router, the antenna check and the final DRC of the routed database are clean, and ``flow.violations`` counts
   those. Filling the block with the flow's USE_FILL cleared only the TopMetal rules. The item stays open in
   ``signoff/pending`` until the block is filled or the density is shown on the chip that places it.

Model
-----

NF and the reverse Early voltage could not both be fitted
   Over 10 nA to 10 uA the reverse Early effect steepens the law by a nearly constant 0.45 %, which a fit cannot
   tell apart from NF, so a fit of both wandered. VER is held at the kit's 5.3 V, which no corner moves, and the
   fit takes NF, re and IS1/IS2 from the core's transfer.

The model bench stopped on guesses for nets its decks lack
   ``benches/nodeset_blocks.inc`` writes nets in the upper half as expressions of vdd. On a net that a deck does
   not have, ngspice stops with a syntax error where a plain number only warns. The bench writes its own copy
   that keeps only the nets of its core deck.

The model bench's decks could not find the top level
   ``benches/dut.inc`` includes ``twilog.spice`` by a path relative to the project, which fails from a run
   folder. The bench adds the project's root to ngspice's sourcepath in the .spiceinit that it writes, and sets
   PDK to ihp-sg13g2 there, because a PDK variable left at another kit stops the kit's OSDI models loading.

Output buffer, flat mode
------------------------

The flat loop lost its margin to the network's capacitance
   With the trim's bypass gates at 40u/80u and the resistors' own capacitance on the lower end of Rf', A3's
   loop in the flat mode had 56.8 deg at the fast corner and strim -16 (``loop_buffer_flat``, schematic). The
   buffer alone at that corner had 60.9 deg, and 85 deg with ideal resistors of the same values in place of the
   network. Smaller gates (10u/20u) gave 68.5 deg but put 1 kOhm of switch resistance into Rf' at strim 0. A 1 pF cmim from the top of Rf' to the flat tap restores the
   feedback at high frequency, and the margin is now 74.0 deg there.

The step fell short of the trim's reach
   With the trim units equal to Rf''s unit, a step was 1/64 of Rf' and the closed gates took a little off each
   step, so strim +15 reached only +23.2 % of the ratio. The trim units are now 27/26 of Rf''s unit, and the
   base of Rf' is shortened by the same resistance, which keeps the ratio at strim 0 and reaches -25.9 % and
   +24.1 %.

A loop variable named temp stopped the flat gain testbench
   ``foreach temp ...`` in .control makes ngspice read the loop variable as the option temp and fail with "bad
   type given for option temp". The testbench names its loop variable ``celsius``.

Flat-mode pins, logic and level shifters
----------------------------------------

The stock flow left the pass-through outputs as bare wires
   ``flat_en`` and ``slope`` copy their inputs, and the flow removed the buffers that synthesis had put on them
   before global placement, so the routed block joined each input pin straight to an output pin across the die
   and the MCU's register would have driven the level shifter. The flow now marks every buffer that joins an input port to an
   output port do-not-touch before the floorplan (``flow/keep_feedthrough.tcl``), as the gate netlist in the
   benches has them, and places the inputs on the west edge and the outputs on the east edge.

Flat-mode testbenches
---------------------

The prober's operating point in test mode did not converge
   A DC operating point of the whole circuit with test mode on and the DAC at a code failed gmin and source
   stepping with a singular matrix at a net of the extracted core, even with guesses for the level shifters in
   their test-mode states. A DC point with other latch states (a trim code the guesses were not taken at)
   converged in 5 s, so the latches are not the cause; the cause was not found. The prober's readings in
   ``flat_slope`` are therefore taken in a transient from a cold supply ramp, as in ``selftest``. (They now
   start from the operating point in the normal mode, with test mode switched on in the transient; see "The
   prober's readings start from an operating point".)

The prober's first reading had not settled
   At 100 us after the supply ramp the reading at code 31 of the 320 nA range still moved 0.12 mV in 10 us,
   because the DAC's reference charges its unit gates after power-up. The first slot now ends at 150 us, and
   the bench stops if either reading moves more than 0.1 mV over its last 10 us.

The flat supply-current testbench read no Iref
   The ``save`` of the bias core's device current came before ``alterparam`` and ``reset``, which dropped it,
   and the measure read exactly zero. The save now follows the reset.

A fast overload step drives Q1 past its Vce row
   A first cut of ``stress_flat`` stepped the input from 1 uA to 100 uA in 1 us, and Q1's Vce peaked at 1.713 V
   at the slow corner, against the 1.0 V row and a BVceo of 1.4 V. The overload sink's gate follows A1 through a slow
   integrator, so the sink cannot take a step of two decades at once, and ``sum`` rises until it does. The plain
   ``stress`` steps to 100 uA through 10 uA and 20 uA and never meets this case. The flat network is not in that
   path, so the plain mode is expected to behave the same, but that was not run. A fix needs a fast path beside
   the integrator, for example a clamp of ``sum`` to ``vcm`` that acts on Q1's Vce. The testbench now runs the
   plain testbench's stepped overload for ``npn_vce_flat`` and keeps the fast step at its end under its own
   row, ``npn_vce_fast_step``. The fix, a fast path from ve beside the integrator, is described under
   Emitter clamp, overload path and the drawn core.

Intercept trim over mismatch
----------------------------

The trim did not reach three sigma of the intercept
   The kit draws one 10 % area factor for each npn13G2 instance whatever its Nx, so two Nx=2 instances a side
   gave IS1/IS2 10 % and the bias core's single Q1 gave Iref 5 %. Over 24 samples on the block harness the
   intercept spread 14.8 mV (one sigma), and with the transdiodes' mismatch turned off it spread 5.4 mV, so the
   transdiodes carried most of it. Each transdiode is now eight Nx=1 instances (IS1/IS2 5 %) and the bias pair
   two against sixteen (Iref 3.6 %). Over 96 harness samples the intercept then spreads 9.9 mV, of which the
   output buffer's offset alone is 7.5 mV, and turning off every npn's mismatch left 7.4 mV. More instances
   would gain little against that floor.

Four Nx=1 instances a side were not enough
   Keeping Q1's area at four units with four instances a side gave 10.2 mV over 24 samples, three sigma below
   what code +3 reaches once the rppd corner is taken off. Eight a side doubles the area, which lowers Q1's
   Vbe at 10 nA by 18 mV and would bring the emitter clamp that much closer to acting. The clamp's replica is
   doubled with it (two Nx=1), so its Vbe falls by the same amount and the clamp ratio stays near 0.03.

The reach is limited by the largest step
   Code +3 is the binding end, because the mean and the rppd corner's wcs side both lower the intercept. The
   steps were widened from 1.13 to 1.155 of Iref, which puts the largest step at 17.5 mV at fast against the
   19 mV row, and the clamp's Rs copy takes the same lengths scaled by 1.445. Code +3 now reaches 45.5 mV at tt.

The 24 sign-off samples drew wide
   Through the logic with the core extracted, the 24 samples of ``trim`` spread 12.6 mV, against 9.9 mV over
   96 harness samples. Splitting vlog - vcm from the buffer's part showed the core's share at 9.4 mV, and with
   every npn's mismatch off the two lowest samples (18 and 24) moved by 12 mV and 16 mV, so the npn draws of
   those seeds are large rather than a path that the harness lacks. The low end of ``intercept_spread`` misses
   by 4.8 mV on those seeds.

The intercept spread was met once the flat mode was merged
   In the clean-clone sign-off run of 53e4232, with the flat network, its switches and the wider level shifter
   bank in the netlist, the 24 samples of ``trim`` gave a mean of -0.41 mV and a sigma of 11.1 mV, so mean -
   3 sigma is -33.8 mV against -34.5 mV and mean + 3 sigma is 33.0 mV against 49.8 mV (extracted core). The
   same seeds gave -39.3 mV before the merge. The netlists differ in instances outside the core and at A3's
   input, so each seed draws a different set, and the change was not traced further. A sigma taken from 24
   samples is uncertain by about 15 %, so the margin of 0.7 mV is thin. Raising Iref at code 000 by about 8 %
   would centre the untrimmed intercept between the trim's two reaches and is the next step if the row is
   missed again.
   With the fast overload path in the core the clean-clone run of 106e0ad drew yet another set, with a mean of
   +2.9 mV and a sigma of 9.1 mV (-24.4 mV and +30.1 mV at three sigma).

Flat mode over resistor lots and at the crossings
-------------------------------------------------

The flat law found no operating point at mismatch sample 2 and at slow_cold
   With the whole circuit at tt, the extracted core and mismatch sample 2, every DC sweep of the flat law in
   ``flat_slope`` stopped with "timestep too small" at xbias.xq1, at 0 C and at 27 C, and ngspice spent over
   ten minutes in its fallbacks before the run was stopped. The crossing slow_cold failed the same way at 27 C
   and 70 C. The plain law at the same sample converges, and the prober's transient runs because it starts
   from uic. The guesses of that run had no entry for the flat lines, and the regenerated ones hold them in the
   plain mode. With guesses for the flat lines in the flat mode added (fl at vdd, flb at 0, the strim lines at
   their code), sample 2 converges at 27 C at once, so the flat law's deck now writes those guesses after the
   shared ones (``flat_guesses`` in ``tools/model_bench.py``), and ``bandwidth_flat`` carries the flat line's.

A bench run by name also ran its mismatch samples
   ``signoff sim signoff/twilog.toml flat_slope --corner tt`` runs the 24 samples of the flat slope spread row
   after the nominal run, because the row has samples. Add ``--samples 0`` to run the nominal case alone.

The crossings read the level shifter's run as failed
   signoff shows the first 30 figures of a run on its result line and ends the line with "and 6 more", which
   the crossings script took for a failure message. The script now drops that tail, notes the count in the
   run's cell and fails the run only when a figure with a row was left off.

The prober's power-up stopped at the fast and ff_wcs crossings
   In ``make crossings`` the prober's transient of ``flat_slope`` stopped with "timestep too small" during the
   supply ramp (about 4 us, uic) at fast_hot_3v0 with strim +5, at xbias.xq1, and at ff_wcs with strim 0, at
   xcore.xq1a. The same decks ran at tt and, at fast_hot_3v0, with strim 0. The cause is not found. The ramp
   runs the flat lines from 0 with every latch of the level shifters unset, so a ramp that releases the
   logic supply first, or a slower ramp, is the first thing to try.

The plain loop benches lost their operating point at fast_hot_3v0
   ``loop_reference`` and ``loop_buffer`` found no operating point at the crossing fast_hot_3v0 (trouble at
   xbias.xq1), where the crossings before the flat mode gave 77.1 deg and 85 deg. Both take their guesses
   from ``benches/nodeset_blocks.inc``, which was taken before the flat mode and has no guess for the
   buffer's flat network and switches, so guesses taken with the new buffer are the first fix to try.

A crossing run was ended from outside
   ``flat_slope`` at ss_bcs in ``make crossings`` ended when its ngspice received SIGTERM 68 s into the run,
   with no error in its log. Run again alone, it passed (code +5, slopes 237.18, 237.63 and 238.46 mV per
   decade at 0, 27 and 70 C, span 0.54 %, schematic).

The flat law found no operating point at 0 C at the fast corner
   In the clean-clone sign-off run the ``flat_slope`` bench timed out at the fast corner: the prober's
   procedure picked strim +5, and the DC sweep of the flat law at 0 C spent its time in gmin and source
   stepping. The shared guesses at that corner are taken at 70 C, about 140 mV of Vbe away from 0 C. Sweeping
   70 C first, then 27 C and 0 C in the same deck did not help (ngspice stopped). Guesses taken at 0 C for the
   fast process, or a temperature sweep from 70 C to 0 C at 1 uA before the law, are the next things to try.

A walk in temperature gives the flat law its guesses
   Even the exact node voltages at 0 C did not help while they were taken at the wrong input: a first walk left
   the input at its DC value (10 nA), and the law's first point at 1 uA from those guesses spent over ten
   minutes in its fallbacks, with a singular matrix at the flat network's rsil segments. A DC sweep of
   temperature from the corner's own to the law's, in steps of at most 5 C at 1 uA, converges in about 5 s,
   each point from the last. The law now runs one deck a temperature, each with the walk's last point written
   as guesses after the shared ones (``walked_guesses`` in ``tools/model_bench.py``). At the fast corner
   ``flat_slope`` then picked strim +5 and gave 237.06, 237.51 and 238.35 mV per decade at 0, 27 and 70 C,
   a span of 0.54 % (``signoff sim`` of ``flat_slope`` at fast, extracted core, 2.5 minutes).

The loop benches at the crossings lacked guesses for A1's inner nets
   After the flat-law fix, ``make crossings`` still failed four runs: ``loop_log``, ``loop_reference`` and
   ``loop_vcm`` at slow_cold and ``loop_buffer`` at fast_hot_3v0, each with no operating point (trouble at
   xbias.xq1a). The crossings simulate the log core from its schematic, and the guesses named A1's inner nets
   only as the extraction does (``xa1_x``), so the schematic's ``xa1.x``, ``xa1.d``, ``xa1.tail`` and
   ``xa1.comp`` had none. ``signoff sim`` of ``loop_log`` at slow with ``--schematic`` failed the same way at
   trim -4, and passed once those four guesses were added by hand. ``tools/nodeset.py`` now writes both names,
   and with the regenerated guesses ``loop_log`` at slow on the schematic gave 66.2 deg.

The prober's power-up stopped again at ff_wcs
   With the fast overload path in the core, ``make crossings`` failed one run, ``flat_slope`` at ff_wcs: the
   prober's transient at strim 0 stopped 3.6 us into its 10 us supply ramp with a time step too small at
   xbias.na. The same deck ran through with the logic supply ramped in 5 us, with both supplies ramped in
   20 us, or with the time step capped at 0.1 us. The prober's supplies now ramp together in 20 us, which
   took 71 s against 61 s for the logic-first ramp. ``flat_slope`` at ff_wcs then picked strim -3 and gave a
   span of 0.34 % (``signoff sim`` of the crossings' configuration), and the sign-off runs at tt, slow and fast
   gave the same codes and figures as the clean-clone run of 106e0ad.

The prober's power-up then stopped at ss_bcs
   In the ``make crossings`` run after the 20 us ramp, ``flat_slope`` ran at ff_wcs (strim -3) and at the two
   other crossings, but the prober's transient at ss_bcs, strim 0, stopped 12 us into the ramp with a time step
   too small at xbias.xq1a. The 10 us ramp had run there in the crossings run before it. The prober's power-up
   from uic is therefore fragile at the crossings whichever ramp is used, while the sign-off corners ran with
   both ramps (clean-clone runs of 106e0ad and 64cd3fa). The cause is not found. A cap on the time step during
   the ramp alone, which ran at ff_wcs with a cap over the whole record, is the next thing to try.

The prober's readings start from an operating point
   Copies of the failed deck at ss_bcs, run directly in ngspice, ran through with each ramp-side change tried:
   the 20 us ramp cut into 100 straight pieces, whose corners hold the time step to 0.2 us (61 s); the logic
   supply in 5 us and vdda in 10 us (41 s); both in 10 us (52 s); a time-step cap of 0.1 us (90 s) or 0.2 us
   (69 s) over the whole record. The readings of all five agreed within 0.14 uV. But every ramp tried so far
   had run at some crossings and stopped at another, so a ramp that runs at the five crossings of one run is
   no evidence that it runs at the next set of guesses or netlist. The power-up was therefore taken out of the
   reading: the prober's transient now starts from the operating point in the normal mode at 1 uA with the
   flat mode and the slope trim code on, with guesses walked to 27 C from the corner's temperature at the
   corners that are not at 27 C (``walked_guesses``, as for the flat law; from the shared guesses alone the
   operating point at slow_cold failed, transient fallback included), and at 1 us test mode comes on and
   the forced current goes, so that the sensor pin is open as on the prober. The supplies are static, so the
   deck uses ngspice's own charge tolerance and a current tolerance of 1 pA, which halve its time points. At
   ss_bcs and strim 0 the readings from the operating point lie within 0.2 uV of the five ramped copies'
   (directly run copies, with the sign-off's tolerances), and at strim +5 the loose tolerances moved both
   readings by under 0.005 uV (``signoff sim`` with each).
   ``signoff sim`` of ``flat_slope`` at tt, slow and fast and at the crossings slow_cold, fast_hot_3v0, ss_bcs
   and ff_wcs gave the same codes, slopes, spans, conformance and drift, to the printed digit, as runs of the
   bench whose supplies ramped (the logic in 5 us, then vdda in 10 us, in pieces of 0.1 us), which had also
   run at all seven, and a prober reading takes about 25 s instead of 60 s to 100 s. Start-up from a cold
   supply keeps its own testbench (``startup``), and ``selftest``, ``stress`` and ``stress_flat`` still power
   up from zero. ``make crossings``, started on commit 6c37fc2 (30ea871, made during it, changed only docs and
   a comment in the prober's deck), then ran all 64 runs with no miss and no failed run, and
   ``flat_slope`` took 59 s to 87 s a crossing against about 200 s before.
