Twilog datasheet
================

Twilog converts a sensor current from 10 nA to 10 uA into a voltage for the MCU's ADC. The output falls by
4 kT/q ln10 for each decade of current, 238 mV at 27 C, and equals the reference ``vcm`` at the intercept
current Iref, 1 uA at trim code 000:

.. math::

   V_{out} - V_{cm} = 4 \, n \frac{kT}{q} \ln \frac{I_{ref}}{I_{in}}

The slope is proportional to absolute temperature (221 mV per decade at 0 C, 281 mV at 70 C) and carries
+2.3 % from the npn's emission coefficient and reverse Early effect. Iref is PTAT and set by an rppd resistor,
so the intercept moves with the resistor spread until it is trimmed. A gain stage that tracks the slope over
temperature is later work; until then you correct the slope for the die temperature in software.

The log core is drawn and, in every whole-circuit row of ``signoff run signoff/twilog.toml``, simulated as
extracted with every other block as its schematic. The results in the table below come from that run, so from the
extracted core. Figures elsewhere name their run, and the block testbenches (``make blocks``), the crossings and the
mismatch runs simulate the core as schematic. The law on the extracted core gives 0.178 %, 0.236 % and 0.127 %
conformance at tt, slow and fast (``law``), the same as the schematic to the third digit.

Using the output
----------------

Read ``vout - vcm``, never ``vout`` alone. ``vcm`` comes from two stacked diodes and falls about 3.6 mV/K,
and the whole law rides on it. Use a differential ADC input, or convert ``vcm`` and ``vout`` one after the
other. The ``vcm`` pin drives up to 10 pF. ``vout`` drives the 10 pF ADC input.

After power-up, the bias core starts within 10 us of a 10 us supply ramp. The output then needs the log loop to
settle, which is slowest at low current: with 10 nA at the input the output was within 3 % (input-referred) of
its final value 360 us after the start of the ramp at tt, 377 us at the slow corner and 361 us at the fast
corner (``chain``, extracted core). Allow 500 us before the first conversion.

With no input or a reversed input (sensor open or leaking the wrong way), an emitter clamp holds the log core
in range and a hold device keeps the input pin at ``vcm``. The clamp trips once ve has risen 0.14 V to 0.19 V
above its 10 nA level, where Q1 carries a few tens of picoamperes, so it stays off over the specified range at
every corner and trim code (``clamp``). The output then sits above its 10 nA level. Recovery to within 3 % at
10 nA took 149 us to 154 us after zero input, and 351 us to 364 us after -1 uA, over the three corners
(``stress``, extracted core).

Above the range, up to 100 uA, the log loop keeps at least 63 deg of phase margin (``loop_overload``), and the
output is back within 3 % of its 10 nA value 116 us to 120 us after the input returns there (``stress``).

Electrical characteristics
--------------------------

Corners: tt (typical models, 3.3 V, 27 C), slow (ss, 3.0 V, 0 C, worst-case passives and npn), fast (ff, 3.6 V,
70 C, best-case passives and npn). The logic supply is 1.2 V, 1.08 V and 1.32 V.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Limit
     - Result
     - Testbench
   * - Log conformance, input-referred
     - 10 nA to 10 uA, trim 000, every corner
     - 3 % max
     - 0.13 % to 0.24 %
     - ``law``
   * - Slope error against 4 kT/q ln10
     - 27 C, every process and supply corner
     - ±3 %
     - +2.33 % to +2.35 %
     - ``law``
   * - Conformance at 1 nA (stretch)
     - 27 C
     - 5 % max
     - 0.05 % to 0.09 %
     - ``law``
   * - -3 dB bandwidth
     - 10 nA, 5 pF source
     - 2 kHz min
     - 4.77 kHz to 4.96 kHz
     - ``bandwidth``
   * - Log loop phase margin
     - 10 uA, 5 pF source, trim -4, 000 and +3
     - 45 deg min
     - 64.6 deg
     - ``loop_log``
   * - Reference loop phase margin
     - 10 nA and 10 uA, three trim codes
     - 45 deg min
     - 78.4 deg
     - ``loop_reference``
   * - Output buffer phase margin
     - 10 pF load, three trim codes
     - 45 deg min
     - 85.3 deg
     - ``loop_buffer``
   * - vcm buffer phase margin
     - 10 pF on the pin, three trim codes
     - 45 deg min
     - 72.6 deg
     - ``loop_vcm``
   * - Bias start-up
     - slow corner, 10 us ramp
     - 50 us max
     - 9.2 us
     - ``startup``
   * - DAC DNL, 10 nA range
     - 24 mismatch samples, tt
     - 0.5 LSB max
     - 0.103 LSB
     - ``dac``
   * - DAC DNL, 320 nA range
     - 24 mismatch samples, tt
     - 0.5 LSB max
     - 0.029 LSB
     - ``dac``
   * - Supply current
     - tt, test mode off
     - 0.35 mA max
     - 0.183 mA
     - ``idle``
   * - Largest npn Vce
     - ramp, overload to 100 uA, zero and -1 uA, supply order, mode changes
     - 1.0 V max
     - 0.98 V (slow)
     - ``stress``
   * - Whole chain in test mode
     - tt, both DAC ranges, trim -4, 000, +3
     - 3 % max
     - 0.81 %
     - ``selftest``
   * - Whole chain, settled levels
     - 10 nA to 10 uA through 5 pF, every corner
     - 3 % max
     - 0.11 % to 0.20 %
     - ``chain``
   * - Trim step at vout - vcm
     - 1 uA forced, every corner
     - 6.3 mV to 19 mV
     - 11.6 mV to 14.9 mV
     - ``trim``

Test mode and trim
------------------

In test mode (``test`` = 1) the DAC sources ``code`` times its LSB into the input, 10 nA per LSB with
``range`` = 0 and 320 nA with ``range`` = 1, and ``vout`` appears at ``vtest``. The DAC's reference is a copy
of Iref, so the readings check the law, the slope and the conformance whatever the resistor spread, but they
cannot see the intercept. On the prober:

1. Enter test mode and read ``vtest - vcm`` at several codes of both ranges, for example 1, 3, 10 and 31.
   Allow 50 us a code on the 320 nA range and up to 350 us at code 1 of the 10 nA range. Fit the readings
   against the log of the nominal DAC current and check the slope and the conformance.
2. Leave test mode, force 1 uA into ``iin`` and step ``trim`` through its eight codes. Keep the code that
   brings ``vout`` closest to ``vcm``.

.. list-table::
   :header-rows: 1

   * - trim[2:0]
     - Code
     - Iref against nominal (tt)
   * - 100
     - -4
     - 0.61
   * - 101 to 111
     - -3 to -1
     - 0.69, 0.78, 0.88
   * - 000
     - 0
     - 1.00
   * - 001 to 011
     - +1 to +3
     - 1.13, 1.28, 1.45

The figures come from ``bias_trim`` (``make blocks``). Each step moves ``vout - vcm`` by 11.6 mV to 14.9 mV
over the corners (``trim``). Over 24 mismatch samples at tt (``make mismatch``, block harness with the core as
schematic, ``doc/mismatch.rst``) the intercept had a sigma of 14.5 % of Iref, -36.7 % to +43.0 % at three sigma.
Every one of the 24 samples could be trimmed through zero with codes -4 to +3 (-38.6 % to +44.3 %), but a die
three sigma low needs code +4. The corner crossings at 27 C move Iref by a further +11.1 % and -9.2 %
(``doc/crossings.rst``). A die three sigma out at the worst of those crossings needs about -43 % to +59 % of
Iref, so the trim covers the high side with code -4 but needs codes up to +5, two more than it has, on the low
side.

Logic supply
------------

The control inputs are 1.2 V logic. While ``vddd`` is absent the level shifters hold the safe state: test mode
off, the DAC off, trim 000. They release at ``vddd`` between 0.55 V and 0.72 V over the corners
(``lvlshift_tran``). The supplies can come up in either order.

Not yet shown
-------------

The Verilog-A model, the OpenROAD flow of the control logic, and the planted logic and model faults are not
built. ``signoff/pending`` lists each.
