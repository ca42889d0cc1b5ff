.. This table is written by tools/datasheet.py from a sign-off run's spec/values.csv. Do not edit it.

Figures from the whole sign-off runs of .ci/run on a clean clone of 9a5ac69 (signoff/twilog.toml and signoff/logcore.toml, both SIGNOFF PASS).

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
     - 0.1267 %
     - 0.178 %
     - 0.2362 %
     - 3 % max
     - fast, slow, tt
     - ``law``, extracted core
   * - Slope error against 4 kT/q ln10
     - 27 C at each process and supply
     - 2.333 %
     - 2.343 %
     - 2.353 %
     - -3 to 3 %
     - fast, slow, tt
     - ``law``, extracted core
   * - Slope error at the part's temperature
     - 0, 27 and 70 C corners
     - 1.903 %
     - 2.348 %
     - 3.07 %
     - -10 to 10 %
     - fast, slow, tt
     - ``chain``, extracted core
   * - Conformance at 1 nA (stretch)
     - 27 C
     - 0.0447 %
     - 0.0741 %
     - 0.0907 %
     - 5 % max
     - fast, slow, tt
     - ``law``, extracted core
   * - Log conformance at trim -4
     - 10 nA to 10 uA
     - 0.1287 %
     - 0.1797 %
     - 0.2379 %
     - 3 % max
     - fast, slow, tt
     - ``law_trim``, extracted core
   * - Log conformance at trim +3
     - 10 nA to 10 uA
     - 0.126 %
     - 0.1774 %
     - 0.2356 %
     - 3 % max
     - fast, slow, tt
     - ``law_trim``, extracted core
   * - Whole chain, settled levels
     - 10 nA to 10 uA through 5 pF
     - 0.1056 %
     - 0.1488 %
     - 0.1975 %
     - 3 % max
     - fast, slow, tt
     - ``chain``, extracted core
   * - vout - vcm at 1 uA, untrimmed
     - trim 000
     - -19.27 mV
     - -1.173 mV
     - 27.59 mV
     - -60 to 60 mV
     - fast, slow, tt
     - ``chain``, extracted core
   * - -3 dB bandwidth
     - 10 nA, 5 pF source
     - 4.766 kHz
     - 4.941 kHz
     - 4.958 kHz
     - 2 kHz min
     - fast, slow, tt
     - ``bandwidth``, extracted core
   * - vlog overshoot after a 10 % step
     - 10 nA up, 10 uA down
     - 3.69 %
     - 3.817 %
     - 4.041 %
     - 10 % max
     - fast, slow, tt
     - ``ringing``, extracted core
   * - Log loop phase margin
     - 10 uA, trim -4, 000, +3
     - 64.58 deg
     - 65.92 deg
     - 66.89 deg
     - 45 deg min
     - fast, slow, tt
     - ``loop_log``, extracted core
   * - Log loop phase margin above the range
     - 20, 50 and 100 uA
     - 62.95 deg
     - 65.63 deg
     - 65.63 deg
     - 45 deg min
     - fast, slow, tt
     - ``loop_overload``, extracted core
   * - Overload sink gate overshoot
     - 10 % step at 50 and 100 uA
     - 8.872 %
     - 8.872 %
     - 19.13 %
     - 23 % max
     - fast, slow, tt
     - ``sink_step``, extracted core
   * - Reference loop phase margin
     - 10 nA and 10 uA
     - 78.44 deg
     - 78.64 deg
     - 78.66 deg
     - 45 deg min
     - fast, slow, tt
     - ``loop_reference``, extracted core
   * - Output buffer phase margin
     - 10 pF load
     - 85.28 deg
     - 85.96 deg
     - 86.49 deg
     - 45 deg min
     - fast, slow, tt
     - ``loop_buffer``, extracted core
   * - vcm buffer phase margin
     - 10 pF on the pin
     - 72.62 deg
     - 74.8 deg
     - 76.58 deg
     - 45 deg min
     - fast, slow, tt
     - ``loop_vcm``, extracted core
   * - Clamp sense over sink current
     - 10 nA, trim -4, 000, +3
     - 0.02206
     - 0.02771
     - 0.03308
     - 0.1 max
     - fast, slow, tt
     - ``clamp``, extracted core
   * - Clamp ratio, 3 sigma
     - 24 mismatch samples
     - -0.002963
     - 
     - 0.0607
     - 0.1 max
     - tt, mean ± 3 sigma
     - ``clamp``, extracted core
   * - Largest npn Vce
     - ramp, overload, reversed input, mode changes
     - 0.742 V
     - 0.8171 V
     - 0.9833 V
     - 1 V max
     - fast, slow, tt
     - ``stress``, extracted core
   * - Bias start-up
     - 10 us supply ramp
     - 
     - 9.229 us
     - 
     - 50 us max
     - slow
     - ``startup``, extracted core
   * - Supply current
     - test mode off
     - 
     - 0.1834 mA
     - 
     - 0.35 mA max
     - tt
     - ``idle``, extracted core
   * - Iref during the supply current reading
     - cold ramp, 1 uA in
     - 
     - 1 uA
     - 
     - 0.5 to 2 uA
     - tt
     - ``idle``, extracted core
   * - Smallest trim step at vout - vcm
     - 1 uA forced
     - 11.6 mV
     - 12.78 mV
     - 14.68 mV
     - 6.3 mV min
     - fast, slow, tt
     - ``trim``, extracted core
   * - Largest trim step at vout - vcm
     - 1 uA forced
     - 11.76 mV
     - 12.97 mV
     - 14.92 mV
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
     - 0.8046 %
     - 
     - 3 % max
     - tt
     - ``selftest``, extracted core
   * - Test mode slope error
     - against the nominal DAC currents
     - 
     - 2.291 %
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
     - 0.0059 LSB
     - 0.048 LSB (mean)
     - 0.1026 LSB
     - 0.5 LSB max
     - tt
     - ``dac``, extracted core
   * - DAC DNL, 320 nA range
     - 24 mismatch samples
     - 0.0049 LSB
     - 0.01494 LSB (mean)
     - 0.0286 LSB
     - 0.5 LSB max
     - tt
     - ``dac``, extracted core
   * - Model against transistors
     - vout - vcm, 10 nA to 10 uA
     - 0.0169 mV
     - 0.0169 mV
     - 0.0199 mV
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
     - 15.16 ns
     - 
     - 0 ns min
     - tt
     - ``flow``, routed layout in OpenSTA
   * - Logic hold slack
     - fast corner, 5 % derate
     - 
     - 1.175 ns
     - 
     - 0 ns min
     - tt
     - ``flow``, routed layout in OpenSTA
