.. This table is written by tools/datasheet.py from a sign-off run's spec/values.csv. Do not edit it.

Figures from the whole sign-off runs of .ci/run on a clean clone of ca85139 (25 min 34 s; every block configuration SIGNOFF PASS, signoff/twilog.toml SIGNOFF OPEN on flat_slope_spread alone, which stays in signoff/pending).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Corners
     - Testbench, netlist
   * - Log conformance, input-referred
     - 10 nA to 10 uA, trim 000
     - 0.046 %
     - 0.0751 %
     - 0.1036 %
     - 3 % max
     - fast, slow, tt
     - ``law``, extracted core
   * - Slope error against 4 kT/q ln10
     - 27 C at each process and supply
     - 2.325 %
     - 2.331 %
     - 2.337 %
     - -3 to 3 %
     - fast, slow, tt
     - ``law``, extracted core
   * - Slope error at the part's temperature
     - 0, 27 and 70 C corners
     - 1.883 %
     - 2.334 %
     - 3.065 %
     - -10 to 10 %
     - fast, slow, tt
     - ``chain``, extracted core
   * - Conformance at 1 nA (stretch)
     - 27 C
     - 0.9286 %
     - 0.9436 %
     - 0.9436 %
     - 5 % max
     - fast, slow, tt
     - ``law``, extracted core
   * - Log conformance at trim -4
     - 10 nA to 10 uA
     - 0.0488 %
     - 0.0776 %
     - 0.106 %
     - 3 % max
     - fast, slow, tt
     - ``law_trim``, extracted core
   * - Log conformance at trim +3
     - 10 nA to 10 uA
     - 0.045 %
     - 0.0741 %
     - 0.1027 %
     - 3 % max
     - fast, slow, tt
     - ``law_trim``, extracted core
   * - Whole chain, settled levels
     - 10 nA to 10 uA through 5 pF
     - 0.0339 %
     - 0.0591 %
     - 0.0828 %
     - 3 % max
     - fast, slow, tt
     - ``chain``, extracted core
   * - vout - vcm at 1 uA, untrimmed
     - trim 000
     - -19.29 mV
     - -1.238 mV
     - 27.46 mV
     - -60 to 60 mV
     - fast, slow, tt
     - ``chain``, extracted core
   * - -3 dB bandwidth
     - 10 nA, 5 pF source
     - 4.759 kHz
     - 4.934 kHz
     - 4.951 kHz
     - 2 kHz min
     - fast, slow, tt
     - ``bandwidth``, extracted core
   * - vlog overshoot after a 10 % step
     - 10 nA up, 10 uA down
     - 3.823 %
     - 3.969 %
     - 4.206 %
     - 10 % max
     - fast, slow, tt
     - ``ringing``, extracted core
   * - Log loop phase margin
     - 10 uA, trim -4, 000, +3
     - 62.61 deg
     - 63.98 deg
     - 65 deg
     - 45 deg min
     - fast, slow, tt
     - ``loop_log``, extracted core
   * - Log loop phase margin above the range
     - 20, 50 and 100 uA
     - 63.01 deg
     - 65.76 deg
     - 65.76 deg
     - 45 deg min
     - fast, slow, tt
     - ``loop_overload``, extracted core
   * - Overload sink gate overshoot
     - 10 % step at 50 and 100 uA
     - 8.837 %
     - 8.837 %
     - 19.32 %
     - 23 % max
     - fast, slow, tt
     - ``sink_step``, extracted core
   * - Reference loop phase margin
     - 10 nA and 10 uA
     - 76 deg
     - 76.22 deg
     - 76.27 deg
     - 45 deg min
     - fast, slow, tt
     - ``loop_reference``, extracted core
   * - Output buffer phase margin
     - 10 pF load
     - 85.06 deg
     - 85.75 deg
     - 86.29 deg
     - 45 deg min
     - fast, slow, tt
     - ``loop_buffer``, extracted core
   * - vcm buffer phase margin
     - 10 pF on the pin
     - 71.07 deg
     - 72.98 deg
     - 74.48 deg
     - 45 deg min
     - fast, slow, tt
     - ``loop_vcm``, extracted core
   * - Clamp sense over sink current
     - 10 nA, trim -4, 000, +3
     - 0.02507
     - 0.03044
     - 0.03567
     - 0.1 max
     - fast, slow, tt
     - ``clamp``, extracted core
   * - Clamp ratio, 3 sigma
     - 24 mismatch samples
     - -0.003236
     - 
     - 0.0728
     - 0.1 max
     - tt, mean ± 3 sigma
     - ``clamp``, extracted core
   * - Largest npn Vce
     - ramp, overload, reversed input, mode changes
     - 0.7771 V
     - 0.844 V
     - 0.8976 V
     - 1 V max
     - fast, slow, tt
     - ``stress``, extracted core
   * - Bias start-up
     - 10 us supply ramp
     - 
     - 8.519 us
     - 
     - 50 us max
     - slow
     - ``startup``, extracted core
   * - Supply current
     - test mode off
     - 
     - 0.1971 mA
     - 
     - 0.35 mA max
     - tt
     - ``idle``, extracted core
   * - Iref during the supply current reading
     - cold ramp, 1 uA in
     - 
     - 1.001 uA
     - 
     - 0.5 to 2 uA
     - tt
     - ``idle``, extracted core
   * - Smallest trim step at vout - vcm
     - 1 uA forced
     - 13.74 mV
     - 15.17 mV
     - 17.46 mV
     - 6.3 mV min
     - fast, slow, tt
     - ``trim``, extracted core
   * - Largest trim step at vout - vcm
     - 1 uA forced
     - 13.78 mV
     - 15.19 mV
     - 17.47 mV
     - 19 mV max
     - fast, slow, tt
     - ``trim``, extracted core
   * - Trim spans the intercept (stretch)
     - 24 mismatch samples
     - 1
     - 1 (mean)
     - 1
     - 1 min
     - tt
     - ``trim``, extracted core
   * - Whole chain in test mode, conformance
     - both DAC ranges, trim -4, 000, +3
     - 
     - 0.8818 %
     - 
     - 3 % max
     - tt
     - ``selftest``, extracted core
   * - Test mode slope error
     - against the nominal DAC currents
     - 
     - 2.279 %
     - 
     - -10 to 10 %
     - tt
     - ``selftest``, extracted core
   * - Test mode vtest - vcm at 1 uA
     - trim 000
     - 
     - -1.234 mV
     - 
     - -60 to 60 mV
     - tt
     - ``selftest``, extracted core
   * - DAC DNL, 10 nA range
     - 24 mismatch samples
     - 0.0092 LSB
     - 0.05549 LSB (mean)
     - 0.1206 LSB
     - 0.5 LSB max
     - tt
     - ``dac``, extracted core
   * - DAC DNL, 320 nA range
     - 24 mismatch samples
     - 0.0082 LSB
     - 0.01803 LSB (mean)
     - 0.034 LSB
     - 0.5 LSB max
     - tt
     - ``dac``, extracted core
   * - Model against transistors
     - vout - vcm, 10 nA to 10 uA
     - 0.046 mV
     - 0.0483 mV
     - 0.0674 mV
     - 1 mV max
     - fast, slow, tt
     - ``model``, model against extracted core
   * - Flat mode, slope error against 238.22 mV/decade
     - 0, 27 and 70 C, prober's code
     - -0.3878 %
     - 0.3636 %
     - 0.3636 %
     - -3 to 3 %
     - fast, slow, tt
     - ``flat_slope``, extracted core
   * - Flat mode, slope span over 0 to 70 C
     - prober's code
     - 0.0312 %
     - 0.0312 %
     - 0.533 %
     - 1 % max
     - fast, slow, tt
     - ``flat_slope``, extracted core
   * - Flat mode, log conformance
     - 10 nA to 10 uA, 0, 27 and 70 C
     - 0.0695 %
     - 0.0808 %
     - 0.0808 %
     - 3 % max
     - fast, slow, tt
     - ``flat_slope``, extracted core
   * - Flat mode, trimmed slope, 3 sigma
     - 24 mismatch samples, 27 C
     - -1.049 %
     - 
     - 1.639 %
     - 1 % max
     - tt, mean ± 3 sigma
     - ``flat_slope``, extracted core
   * - Flat mode, vout - vcm drift at 1 uA (stretch)
     - 70 C less 0 C
     - 
     - 23.48 mV
     - 
     - 10 to 35 mV
     - tt
     - ``flat_slope``, extracted core
   * - Flat gain against G(T)
     - code found at 27 C, read at 0 and 70 C
     - 0.3238 %
     - 0.3238 %
     - 0.4173 %
     - 1 % max
     - fast, slow, tt
     - ``flat_gain``, outbuf schematic alone
   * - Flat mode, -3 dB bandwidth
     - 10 nA, 5 pF source
     - 4.759 kHz
     - 4.935 kHz
     - 4.951 kHz
     - 2 kHz min
     - fast, slow, tt
     - ``bandwidth_flat``, extracted core
   * - Flat mode, output buffer phase margin
     - strim -16 and +15, 10 pF
     - 73.94 deg
     - 80.87 deg
     - 86.64 deg
     - 45 deg min
     - fast, slow, tt
     - ``loop_buffer_flat``, extracted core
   * - Flat mode, settling after a mode or trim change
     - 10 nA and 10 uA
     - 1.367 us
     - 1.986 us
     - 3.12 us
     - 50 us max
     - fast, slow, tt
     - ``flat_settle``, extracted core
   * - Flat mode, supply current
     - test mode off, 1 uA in
     - 
     - 0.1971 mA
     - 
     - 0.35 mA max
     - tt
     - ``idle_flat``, extracted core
   * - Flat mode, largest npn Vce
     - ramp, stepped overload, zero and -1 uA
     - 0.722 V
     - 0.7926 V
     - 0.8446 V
     - 1 V max
     - fast, slow, tt
     - ``stress_flat``, extracted core
   * - Largest npn Vce after a fast overload
     - 1 uA to 100 uA in 1 us
     - 0.725 V
     - 0.8026 V
     - 0.8637 V
     - 1 V max
     - fast, slow, tt
     - ``stress_flat``, extracted core
   * - Flat mode, buffer gain with the core clamped
     - zero and -1 uA
     - -0.1538 %
     - -0.1493 %
     - -0.1493 %
     - -1 to 1 %
     - fast, slow, tt
     - ``stress_flat``, extracted core
   * - Flat mode, model against transistors
     - strim 0, 10 nA to 10 uA
     - 0.0567 mV
     - 0.0599 mV
     - 0.0902 mV
     - 1 mV max
     - fast, slow, tt
     - ``model``, model against extracted core
   * - Logic bench failures
     - every input, reset test
     - 
     - 0
     - 
     - 0 max
     - tt
     - ``logic``, RTL and gate netlist in Icarus
   * - Unknown outputs after reset
     - 
     - 
     - 0
     - 
     - 0 max
     - tt
     - ``logic``, RTL and gate netlist in Icarus
   * - Logic DRC, antenna and routing violations
     - stock OpenROAD flow
     - 
     - 0
     - 
     - 0 max
     - tt
     - ``flow``, routed layout in OpenROAD
   * - Logic setup slack
     - slow corner, 5 % derate
     - 
     - 15.18 ns
     - 
     - 0 ns min
     - tt
     - ``flow``, routed layout in OpenSTA
   * - Logic hold slack
     - fast corner, 5 % derate
     - 
     - 1.105 ns
     - 
     - 0 ns min
     - tt
     - ``flow``, routed layout in OpenSTA
