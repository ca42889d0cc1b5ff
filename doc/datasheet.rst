Twilog datasheet
================

Twilog is a logarithmic current-input front end for a microcontroller on IHP SG13G2, delivered as hard IP. It
converts a sensor current from 10 nA to 10 uA into one voltage for the MCU's ADC. The output falls by
4 kT/q ln10 for each decade of current, 238 mV at 27 C, and equals the reference ``vcm`` at the intercept
current Iref, 1 uA at trim code 000:

.. math::

   V_{out} - V_{cm} = 4 \, n \frac{kT}{q} \ln \frac{I_{ref}}{I_{in}}

An npn13G2 transdiode in the feedback of an op-amp (A1) takes the log of the input current, and a matched
transdiode at Iref, held by a second loop (A2), cancels the saturation current. A gain-of-4 buffer (A3) scales
the difference to the output. Iref is PTAT and set by an rppd resistor with a 3-bit trim. A 5-bit test DAC fed
from Iref and a test pin let a wafer prober check the law without precision current sources.

In the plain mode the slope is proportional to absolute temperature and carries about +2.3 % from the npn's
emission coefficient and reverse Early effect, so you convert codes to current with the slope at the die
temperature, which the section on temperature gives. In the flat mode (``flat`` = 1) A3 closes its loop through
a second feedback network whose ratio falls with temperature, and the slope is 238.2 mV per decade from 0 C to
70 C, so the MCU needs no die temperature to convert a reading.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``vdda``, ``vss``
     - supply
     - Analog supply, 3.0 V to 3.6 V, and ground
   * - ``vddd``
     - supply
     - MCU core supply, 1.2 V ±10 %, for the logic and the level shifters' inputs
   * - ``iin``
     - input
     - Sensor current into the pin, 10 nA to 10 uA, up to 5 pF of source capacitance. The pin is a virtual
       ground at ``vcm``.
   * - ``vout``
     - output
     - Log output to the ADC, 10 pF load
   * - ``vcm``
     - output
     - Common-mode reference, up to 10 pF. Measure ``vout`` against it.
   * - ``vtest``
     - output
     - Test pin, equal to ``vout`` in test mode and open otherwise, 20 pF of prober load
   * - ``test``
     - input
     - Test mode: the DAC drives the input and ``vout`` reaches ``vtest``
   * - ``range``
     - input
     - DAC range, 0 for 10 nA and 1 for 320 nA per LSB
   * - ``code[4:0]``
     - input
     - DAC code, ignored outside test mode
   * - ``trim[2:0]``
     - input
     - Intercept trim, two's complement, 000 nominal
   * - ``flat``
     - input
     - Selects the temperature-flat slope mode
   * - ``strim[4:0]``
     - input
     - Slope trim, two's complement, about 1.2 % of the slope a step, 00000 nominal, used in the flat mode only

The control inputs are 1.2 V logic on ``vddd``.

Using the output
----------------

Read ``vout - vcm``, never ``vout`` alone. ``vcm`` comes from two stacked diodes and falls about 3.6 mV/K, and
the whole law rides on it. Use a differential ADC input, or convert ``vcm`` and ``vout`` one after the other.
Then the input current is

.. math::

   I_{in} = I_{ref} \cdot 10^{-(V_{out} - V_{cm})/S}

where S is the slope in volts per decade at the die temperature and Iref is 1 uA once the part is trimmed.

Power-up
--------

The supplies can come up in either order. While ``vddd`` is absent, the level shifters hold the safe state: test
mode off, the DAC off, trim 000, the plain slope mode and slope trim 00000. They release once ``vddd`` passes 0.55 V to 0.72 V (``lvlshift_tran``).

The bias core starts within 10 us of a 10 us ramp of ``vdda`` (``startup``). Until the core runs and ``vdda`` has
passed about 2.35 V at slow (2 Vbe plus a PMOS Vsg, less at the fast corner), the log core holds its input: the
input pin is taken to ground before the core runs and tied to the transdiodes' emitters after that, so that a
sensor current present during the ramp, as from a lit photodiode, leaves every npn near its Vbe. The hold lets go
some 20 us after the supply is ready. The output then needs the log loop to settle, which is slowest at low
current. With 10 nA at the input and a 10 us ramp, the output was within 3 %, input-referred, of its final value
386 us after the start of the ramp at tt, 401 us at the slow corner and 382 us at the fast corner (``chain``,
extracted core, clean-clone sign-off run of ca85139). With both supplies ramped over 500 us and 10 uA at the
input from the start, the largest npn Vce was 0.715 V at tt, 0.749 V at slow and 0.694 V at fast (``stress``,
same run). The fast overload path stays free while the hold lets go, so an overload that arrives then is
taken as after power-up: with 10 nA rising with a 10 us ramp and a step to 100 uA in 1 us at times from 30 us
to 70 us, across the release, the largest npn Vce was 0.844 V at tt, 0.898 V at slow and 0.777 V at fast
(``stress``, same run). With 1 uA present at slow, the release can lift the input pin some 75 mV above ``vcm``
(the ramp deck below, schematic core), and the fast path then trips once and pulls ``vcm`` down by 26 mV
through the transdiodes' base current. In the bias block's own start-up run (``startup_extracted``, extracted
bias core, schematic log core, sign-off run of ca85139) Iref dips 23 % there for under 0.2 us, so that row
reads 34.9 us, against 8.5 us for the whole circuit with the extracted log core (``startup``). A ramp deck outside the sign-off
(schematic core) ran ramps from 10 us to 1 ms at every corner with 10 nA to 10 uA present from the
start or rising with ``vdda``, and steps to 100 uA across the release after ramps of 10 us, 100 us and 1 ms:
every run settled, with npn Vce at most 0.79 V without a step and 0.90 V with one. With 10 nA present from the
start the output was within 3 % at most 392 us after ``vdda`` passed 2.5 V (the same deck, ramps of 10 us,
150 us and 1 ms, every corner). Allow 500 us after ``vdda`` has passed 2.5 V before the first conversion.

Electrical characteristics
--------------------------

The corners are tt (typical models, 3.3 V, 27 C), slow (ss, 3.0 V, 0 C, worst-case passives and npn) and fast
(ff, 3.6 V, 70 C, best-case passives and npn), with ``vddd`` at 1.2 V, 1.08 V and 1.32 V. Every row below comes
from ``signoff run signoff/twilog.toml``, in which the log core is simulated as extracted from its layout and
every other block as its schematic. Min and max are the extremes over the corners, or over the 24 fixed-seed
mismatch samples at tt. Typ is the tt value, or the mean of the samples. A row with a single value was run at one
corner only.

.. include:: characteristics.rst

Each analog block is drawn by its own script and signed off in its own configuration, which passes DRC and LVS
and holds one row with that block extracted and every other block as its schematic.

.. list-table::
   :header-rows: 1

   * - Block
     - Script
     - Area
     - Row of its own configuration
   * - Log core
     - ``layout/logcore.py``
     - 106.6k um²
     - log conformance at every corner (``law``)
   * - Bias core
     - ``layout/bias.py``
     - 74.1k um²
     - start-up at slow (``startup``)
   * - Reference leg
     - ``layout/refleg.py``
     - 50.7k um²
     - reference loop phase margin at every corner (``loop_reference``)
   * - Output buffer
     - ``layout/outbuf.py``
     - 139.9k um²
     - flat-mode buffer phase margin at every corner (``loop_buffer_flat``)
   * - Level shifters
     - ``layout/lvlshift.py``
     - 47.0k um²
     - self-test through the shifters at tt (``selftest``)

The drawings are shown in ``doc/NAME_layout.png`` (``make curves`` redraws them). The areas are the bounding boxes that the block configurations' sign-off runs report (clean-clone run of ca85139). Together they come to about
0.42 mm², more than the 0.35 mm² planned for the whole macro, because each net of a block has its own track and
spine. The test DAC is not drawn yet, and the blocks are not yet assembled into one macro.
The control logic is placed and routed by the stock OpenROAD flow in a 100 um square (``flow``), with its 16 inputs
on the west edge and its 21 outputs, one for each level shifter, on the east edge. Its layout carries filler cells
but no metal fill, so the fill of the chip that places it must meet the density rules there.

Temperature
-----------

The slope follows the die temperature, and the intercept moves with Iref, which is PTAT over the rppd's
temperature coefficient. The table gives both at trim 000 from the Verilog-A model with its parameters taken at tt
(``make model_temperature``, ``doc/model_records.rst``). The model was checked against the transistors, with the
core extracted, at 0 C, 27 C and 70 C: the slopes agree within 0.01 mV per decade and the intercepts within
0.23 mV. The slope is the same at every trim code.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Slope (mV/decade)
     - Against 4 kT/q ln10
     - vout - vcm at 1 uA (mV)
   * - 0 C
     - 220.84
     - +1.86 %
     - -10.2
   * - 10 C
     - 229.30
     - +2.03 %
     - -7.0
   * - 20 C
     - 237.80
     - +2.20 %
     - -3.7
   * - 27 C
     - 243.76
     - +2.32 %
     - -1.2
   * - 30 C
     - 246.32
     - +2.37 %
     - -0.2
   * - 40 C
     - 254.87
     - +2.54 %
     - +3.4
   * - 50 C
     - 263.44
     - +2.72 %
     - +7.1
   * - 60 C
     - 272.05
     - +2.89 %
     - +11.0
   * - 70 C
     - 280.68
     - +3.06 %
     - +14.9

To convert a reading, take S from this table at the die temperature, and trim at the temperature at which the
part will mostly work, or correct the intercept in software with the table's drift.

.. figure:: law_temperature.png

   The law at 0 C, 27 C and 70 C at tt and trim 000 in the plain mode (left) and the flat mode at strim 00000
   (right), from the model (lines) and the transistors with the core extracted (circles), both from
   ``make model_temperature``.

Curves
------

Each curve is drawn by ``tools/curves.py`` (``make curves``) from the sign-off run's own output. The law over
temperature is in the section on temperature.

.. figure:: conformance.png

   Log conformance at each corner, from the ``law`` testbench. The grey band is the specified range, over which
   the line is fitted.

.. figure:: bandwidth.png

   Bandwidth from the input current to ``vout`` against the input current, from the ``bandwidth`` testbench.
   The bandwidth is Q1's transconductance over Cf at the bottom of the range and rises in proportion to the
   current until the emitter resistor RE, near 1 uA, and then the output buffer's pole limit it.

.. figure:: step.png

   Response of ``vout`` to a 10 % step of the input at both ends of the range, from the ``ringing``
   testbench.

.. figure:: trim.png

   ``vout - vcm`` at 1 uA at each trim code, from the ``trim`` testbench.

.. figure:: dac_dnl.png

   DNL of the test DAC on both ranges over 24 mismatch samples, from the ``dac`` testbench.

.. figure:: logcore_layout.png

   Layout of the log core.

Behavioural model
-----------------

``model/twilog.va`` is a Verilog-A model of the whole chain for your system simulations. You compile it with
``make model`` (OpenVAF) and load ``build/model/twilog.osdi`` in ngspice with ``pre_osdi``. Its ports are ``iin``,
``vout`` and ``vcm``: drive ``iin`` with the sensor current, which sees a virtual ground at ``vcm``, and hold
``vcm`` at the chain's own level (about 1.4 V). The trim code is the parameter ``trim``. The model states

.. math::

   V_{out} - V_{cm} = G \, (V_{be2} - V_{be1}) + V_{os}

with each Vbe from the npn13G2 law (NF, reverse Early effect, emitter resistance), Q2 at Iref(T, trim) and Q1 at
the input current plus the leakage at ``sum``. It has the input pole g/Cf and the buffer's pole at the output. Its
defaults are the tt figures. The ``model`` testbench takes every parameter at each corner from block simulations
and holds the model within 1 mV of the transistors (extracted core) from 10 nA to 10 uA. It agreed within
0.017 mV to 0.020 mV at tt, slow and fast. Outside the range it parts from the transistors by up to 0.27 mV at 1 nA
and 0.14 mV at 100 uA (``make model_sweep``). The parameters and the temperature laws are listed in
``doc/model_records.rst``.

Temperature-flat mode
---------------------

Use the flat mode when the die temperature is not known to the MCU or changes in use. With ``flat`` = 1, A3's
gain is 1 + Rf'/Rg', where Rf' is rhigh in series with rppd (72 % rhigh) and Rg' is rsil, so the gain falls
from 4.315 at 0 C to 3.395 at 70 C as the plain slope rises. The output stays referred to ``vcm``, and the
intercept is where ``vlog`` equals ``vcm`` in both modes, so the intercept trim serves both. Iref is PTAT, so
``vout - vcm`` at a fixed current still drifts by about 0.1 decade from 0 C to 70 C.

The ratio of two resistor kinds varies from lot to lot, so the flat mode must be trimmed with ``strim`` on the
prober at its test temperature. One code moves Rf'/Rg' by 1.61 % (about 1.2 % of the slope), and codes -16 to
+15 reach -25.9 % to +24.1 % of the ratio.

1. Enter test mode with ``flat`` = 1 and ``strim`` = 00000. Read ``vtest - vcm`` at code 31 of the 320 nA range
   and at code 10 of the 10 nA range, allowing 150 us after power-up for the first and 60 us for the second.
   The slope S is the difference of the readings over log10(9.92 uA / 100 nA).
2. Take the code nearest to (238.22 mV / S · G - 1) / (R0 · 0.0162) - 1 / 0.0162, with R0 = 2.909 and
   G = 1 + R0 (1 + 0.0162 c) the nominal gain at the code c that was read. Read again at the new code and
   correct it once in the same way.
3. Store the code and drive it on ``strim`` whenever ``flat`` is 1. The plain mode ignores ``strim``.

The readings are ratiometric because the DAC is fed from Iref, so the trim sets the slope at the test
temperature, and the flatness over temperature comes from the design. After ``flat`` or ``strim`` changes,
``vout`` is within 1 % (input-referred) of its final value within 3.1 us at 10 nA and 10 uA (``flat_settle``).

.. list-table:: Flat mode at tt, strim 00000
   :header-rows: 1

   * - Temperature
     - Slope, model (mV/decade)
     - Slope, transistors (mV/decade)
     - vout - vcm at 1 uA, model (mV)
     - vout - vcm at 1 uA, transistors (mV)
   * - 0 C
     - 238.36
     - 238.32
     - -11.0
     - -10.9
   * - 10 C
     - 238.34
     -
     - -7.3
     -
   * - 20 C
     - 238.32
     -
     - -3.7
     -
   * - 27 C
     - 238.31
     - 238.30
     - -1.2
     - -1.2
   * - 40 C
     - 238.29
     -
     - +3.2
     -
   * - 50 C
     - 238.29
     -
     - +6.5
     -
   * - 60 C
     - 238.31
     -
     - +9.6
     -
   * - 70 C
     - 238.35
     - 238.43
     - +12.6
     - +12.4

The model figures come from ``make model_temperature`` with the parameters taken at tt, and the transistor
figures (log core extracted) from the same run. At every corner the prober's procedure, run at 27 C, left the
slope at 0 C, 27 C and 70 C within the limits of the characteristics table (``flat_slope``). Over 24 mismatch
samples at tt the trimmed slope's spread is given as ``flat_slope_spread``. The lot-to-lot spread of the resistor
kinds, which mismatch samples do not draw, is run by ``make flat_process`` over 24 lots of the kit's statistical
resistor model (``doc/flat_process.rst``).

Overload and reversed input
---------------------------

Above the range, up to 100 uA, the log loop keeps at least 63 deg of phase margin (``loop_overload``). When the
input comes back from 100 uA through 20 uA and 10 uA, 50 us each, to 10 nA, the output is back within 3 % of its
10 nA value 116 us to 120 us after the input reaches 10 nA (``stress``, clean-clone sign-off run of ca85139). A
direct fall from 100 uA to 10 nA trips the emitter clamp and was not back within 3 % inside 120 us at slow, so the
output then recovers as after a reversed input (below).
A step from 1 uA straight to 100 uA in 1 us is taken first by a fast path in the core, which sinks current from
the emitter node while the input pin rises above ``vcm``, until the loop and the overload sink catch up. Q1's
collector-emitter voltage then peaks at 0.864 V at slow, 0.803 V at tt and 0.725 V at fast, against the 1.4 V
BVceo (``stress_flat``, extracted core, clean-clone sign-off run of ca85139).

With no input or a reversed input (sensor open or leaking the wrong way), an emitter clamp holds the log core in
range and a hold device keeps the input pin at ``vcm``. The clamp trips once the emitter has risen 0.14 V to
0.19 V above its 10 nA level, so it stays off over the specified range at every corner and trim code
(``clamp``). The output then sits above its 10 nA level. Recovery to within 3 % at 10 nA took 149 us to 154 us
after zero input, and 357 us to 368 us after -1 uA, over the three corners (``stress``, same run).

Test mode on the prober
-----------------------

In test mode (``test`` = 1), the DAC sources ``code`` times its LSB into the input, 10 nA per LSB with ``range`` = 0
and 320 nA with ``range`` = 1, and ``vout`` appears at ``vtest``. The DAC's reference is a copy of Iref, so the
readings check the law, the slope and the conformance whatever the resistor spread, but they cannot see the
intercept. On the prober:

1. Enter test mode and read ``vtest - vcm`` at several codes of both ranges, for example 1, 3, 10 and 31, first
   the 320 nA range from code 31 down and then the 10 nA range. Allow 50 us a code on the 320 nA range and up to
   350 us at code 1 of the 10 nA range. After a change from the 10 nA range to the 320 nA range at a low code,
   50 us was not enough for the reading to settle. Fit the readings against the log of the nominal DAC current
   and check the slope and the conformance. At tt, read in this order, the slope was within 2.3 % of
   4 kT/q ln10 and the conformance 0.80 % (``selftest``).
2. Leave test mode, force 1 uA into ``iin`` and step ``trim`` through its eight codes. Keep the code that brings
   ``vout`` closest to ``vcm``.

.. list-table::
   :header-rows: 1

   * - trim[2:0]
     - Code
     - Iref against nominal (tt)
   * - 100
     - -4
     - 0.56
   * - 101 to 111
     - -3 to -1
     - 0.65, 0.75, 0.87
   * - 000
     - 0
     - 1.00
   * - 001 to 011
     - +1 to +3
     - 1.15, 1.33, 1.54

The ratios come from ``bias_trim`` (``make blocks``). Each step moves ``vout - vcm`` by 13.7 mV to 17.5 mV over
the corners (``trim``, extracted core).

Trim range
----------

The intercept spreads with the rppd resistor and with the mismatch of the transdiodes, the bias core's npn pair
and the output buffer. Each transdiode is eight npn13G2 instances and the bias core's pair two against sixteen,
because the kit draws one area factor for each instance. Over 24 mismatch samples at tt on the block harness,
with the core as schematic (``make mismatch`` on commit 6c37fc2, see Mismatch), the intercept had a sigma of
8.8 % of Iref, -23.7 % to +26.5 % at three sigma, and codes -2 to +2 trim both ends. Through the logic with the core extracted
(``trim``, 24 samples at tt, clean-clone sign-off run of 106e0ad) the mean was +2.9 mV and the sigma 9.1 mV at
the output, or about 9 % of Iref. About 7.5 mV of it (one sigma, block harness) is the offset of the output
buffer, four times A3's input offset.

The corner crossings at 27 C move the intercept by a further 11 mV (0.045 decade) either way (see Corner
crossings). At tt code +3 raises ``vout - vcm`` by 45.5 mV and code -4 lowers it by 60.8 mV, so the row
``intercept_spread`` holds the mean and three sigma of the untrimmed intercept between -34.5 mV and 49.8 mV. The
24 samples of the extracted core reach -24.4 mV and +30.1 mV, so a die at three sigma on either rppd corner
still lies inside codes -4 to +3. The same seeds gave -39.3 mV and -33.8 mV in earlier runs whose netlists
had other instances, so each draw set differs, and a sigma from 24 samples is itself uncertain by about 15 %.
