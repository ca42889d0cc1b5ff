Model and its records
=====================

The Verilog-A model ``model/twilog.va`` states the chain as its equations. Q1 carries the input current
plus the leakage into ``sum``, Q2 carries Iref, and each junction follows the npn13G2 law with its NF,
the reverse Early effect on the base-emitter depletion charge and the emitter resistance. The output is

   vout - vcm = G (Vbe2 - Vbe1) + Vos

with Q2's base-collector voltage (vlog - vcm) in its forward Early term. The input pole is Cf on the
transdiode node, so it falls at g/Cf with g = gm1/(1 + gm1 RE), and the buffer adds one pole at the
output. ``iin`` is held at ``vcm`` as a virtual ground. The trim code is the parameter ``trim``
(-4 to +3), which picks one of the eight Iref values. You compile the model with ``make model``, which
writes ``build/model/twilog.osdi``, and load it in ngspice with ``pre_osdi``.

Parameters
----------

The ``model`` testbench takes the parameters at each corner from block simulations at that corner. It
writes the resulting ``.model`` card to ``model_parameters.txt`` in its run folder.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Taken from
   * - ``iref_m4`` to ``iref_p3``
     - Iref at each trim code
     - ``bias`` alone, with ``ref`` held at its own ``vcm`` and the test DAC off on ``idac``
   * - ``nf``, ``re``, ``isratio``
     - NF, emitter resistance, IS1/IS2
     - least-squares fit to vlog - vcm of ``logcore`` (extracted) with ``refleg``, fed with the bias
       block's Iref, vcm and bias currents, 25 points from 10 nA to 10 uA
   * - ``is1``
     - Q1's saturation current
     - Q1's Vbe at 1 uA in the same run
   * - ``gain``, ``vos``
     - G and the output offset
     - straight-line fit of ``outbuf`` into 10 pF and the gated 20 pF tester load, vlog swept 20 mV
       beyond the core's range on both sides
   * - ``fbuf``
     - buffer pole
     - -3 dB point of the same buffer run
   * - ``ileak``
     - leakage into ``sum``
     - the test DAC with test mode off, ``sum`` held at ``vcm``, at the corner's temperature
   * - ``cf``
     - feedback capacitor
     - four cmim plates of Cf's size at the corner
   * - ``ratio0``, ``step``
     - Rf'/Rg' at strim 0 and one code's share of it, flat mode
     - straight-line fit of G - 1 of ``outbuf`` in the flat mode at strim -16, 0 and +15, into the same load
   * - ``vosflat``
     - output offset in the flat mode at strim 0, scaled with the flat gain at other codes and temperatures
     - the same fit at strim 0
   * - ``xhigh``, ``tch1``, ``tch2``, ``tcp1``, ``tcp2``, ``tcs1``, ``tcs2``
     - rhigh's share of Rf' and each kind's coefficients about 27 C (rhigh, rppd, rsil)
     - one resistor of each kind, of the flat network's first rhigh, rppd and rsil sizes in ``outbuf``, at 0, 27
       and 70 C
   * - ``ver``, ``vef``, ``pe``, ``me``, ``fc``
     - Early voltages and depletion-charge shape
     - the kit's npn13G2 card, held fixed

VER is held at the kit's value because over 10 nA to 10 uA the reverse Early effect only steepens the
law by a nearly constant 0.45 %, which a fit cannot tell apart from NF. No corner of the kit moves VER.

Temperature
-----------

The parameters are taken at one temperature (``tfit``), and the model moves them to the simulation's
temperature as follows:

* the thermal voltage is kT/q at the simulation's temperature;
* NF follows the kit's coefficient (``tnf``, 1.5e-4 per K);
* IS1 and IS2 follow the kit's law with XIS = 2.3 and EA = 1.056 eV, so their ratio stays fixed;
* Iref is proportional to NF T over the rppd's resistance, with the kit's coefficients of 170 ppm/K
  and 0.4 ppm/K2;
* the leakage follows a junction law with an activation energy of 1.12 eV.

G, Vos, re, the buffer pole and Cf are held at their values at ``tfit``. In the flat mode (``flat`` = 1, code
``strim``) the gain is

.. math::

   G = 1 + r_0 \, (1 + s \cdot strim) \, \frac{R_f'(T)/R_f'(T_{fit})}{R_g'(T)/R_g'(T_{fit})}

where Rf' follows rhigh and rppd in the share ``xhigh`` and Rg' follows rsil, each with its own tc1 and tc2 about
27 C, so the model's flat slope over temperature comes from the network's resistors and not from one gain a
corner.

Model testbench
---------------

``tools/model_bench.py`` runs the block simulations above, the model, and the whole chain on
transistors (extracted core, trim 000 through the logic and level shifters) at the same 25 points
from 10 nA to 10 uA. It prints ``agreement_mv``, the largest difference of vout - vcm between them.
Each corner takes about 11 s.

.. list-table::
   :header-rows: 1

   * - Corner
     - agreement_mv
     - Where
     - Core fit residual at vlog
     - NF
     - re (Ohm)
     - G
     - Vos (mV)
   * - tt
     - 0.0169
     - 10 uA
     - 3.0 uV at 10 nA
     - 1.01805
     - 9.29
     - 3.99872
     - -1.169
   * - slow
     - 0.0199
     - 10 uA
     - 3.0 uV at 10 nA
     - 1.01390
     - 11.29
     - 3.99880
     - -0.975
   * - fast
     - 0.0175
     - 10 nA
     - 4.4 uV at 10 nA
     - 1.02466
     - 7.39
     - 3.99859
     - -1.512

Without Vos the agreement is 1.0 to 1.5 mV, without re 0.26 to 0.42 mV, and with Iref, NF and G only
(no Vos, no re, no leakage, no Early effect) 2.5 to 3.2 mV. The leakage is below 1 pA at every corner,
so leaving it out moves the agreement by under 2 uV. At 10 nA and tt the model's -3 dB bandwidth is
4.96 kHz, and the ``bandwidth`` testbench gives 4.94 kHz on transistors.

Fitted and unfitted points
--------------------------

The core's transfer is fitted on the same 25 points from 10 nA to 10 uA, at the corner's own temperature and
trim 000, on which ``agreement_mv`` then compares the model with the chain. The row therefore tests mainly
that the chain splits into the blocks as the model assumes, and not how the model extrapolates. Every other
point in these records lies outside the fit, and the table gives the model less the transistors there, from
the ``make model_sweep`` and ``make model_temperature`` runs at tt below.

.. list-table::
   :header-rows: 1

   * - Point
     - In the fit
     - Model less transistors
   * - 10 nA to 10 uA, 27 C, trim 000 (25 points)
     - yes
     - within 0.048 mV
   * - 1 nA, 27 C
     - no
     - -1.09 mV
   * - 100 uA, 27 C
     - no
     - +0.66 mV
   * - 1 uA, 0 C
     - no
     - -0.13 mV
   * - 1 uA, 70 C
     - no
     - +0.23 mV
   * - slope at 0 C and 70 C
     - no
     - 0.000 % and -0.003 % of slope
   * - flat mode, 1 uA, 0 C and 70 C
     - no
     - -0.14 mV and +0.20 mV
   * - flat mode, slope at 0 C and 70 C
     - no
     - +0.017 % and -0.031 % of slope

The trim codes other than 000 are not compared with the transistors in these records. Their Iref values
come from the bias block at each code, and the ``law_trim`` testbench holds their conformance.

Temperature and trim sweep
--------------------------

``make model_temperature`` takes the parameters at tt (27 C) and runs the model from 0 C to 70 C in
5 C steps at every trim code, 10 nA to 10 uA, and at 27 C besides, in the plain mode, and at trim 000 and
strim 0 in the flat mode. It also runs the chain on transistors at tt and trim 000 at 0 C, 27 C and 70 C in both
modes, and writes the laws at those three temperatures to ``build/model/model_law.csv`` (``source``,
``temp_c``, ``trim``, ``iin_a``, ``vout_vcm_v``) for the datasheet's curve. The figures go to
``build/model/model_temperature.csv`` with the columns ``source`` (model, transistors, model_flat or
transistors_flat), ``temp_c``, ``trim``, ``slope_mv_per_decade``, ``slope_error_pct`` (against 4 kT/q ln10 at
the same temperature in the plain mode and at 27 C in the flat mode), ``vout_vcm_1ua_mv`` and
``conformance_pct``. The tables come from a run with eight transdiodes a side and the flat network in
``outbuf``, the core extracted. A rerun on commit 30ea871, with the core's fast overload path, gave the same
figures to the digits shown.

.. list-table:: Plain mode, trim 000
   :header-rows: 1

   * - Temperature
     - Slope, model (mV/decade)
     - Slope error, model
     - Slope error, transistors
     - vout - vcm at 1 uA, model (mV)
     - vout - vcm at 1 uA, transistors (mV)
   * - 0 C
     - 220.84
     - +1.865 %
     - +1.865 %
     - -10.24
     - -10.11
   * - 10 C
     - 229.30
     - +2.035 %
     - 
     - -7.01
     - 
   * - 20 C
     - 237.80
     - +2.205 %
     - 
     - -3.66
     - 
   * - 27 C
     - 243.76
     - +2.324 %
     - +2.324 %
     - -1.23
     - -1.23
   * - 30 C
     - 246.32
     - +2.375 %
     - 
     - -0.18
     - 
   * - 40 C
     - 254.87
     - +2.545 %
     - 
     - +3.42
     - 
   * - 50 C
     - 263.44
     - +2.715 %
     - 
     - +7.13
     - 
   * - 60 C
     - 272.05
     - +2.886 %
     - 
     - +10.96
     - 
   * - 70 C
     - 280.68
     - +3.057 %
     - +3.060 %
     - +14.88
     - +14.66

.. list-table:: Flat mode, trim 000, strim 0
   :header-rows: 1

   * - Temperature
     - Slope, model (mV/decade)
     - Slope error, model
     - Slope error, transistors
     - vout - vcm at 1 uA, model (mV)
     - vout - vcm at 1 uA, transistors (mV)
   * - 0 C
     - 238.36
     - +0.057 %
     - +0.040 %
     - -11.05
     - -10.91
   * - 10 C
     - 238.34
     - +0.049 %
     - 
     - -7.28
     - 
   * - 20 C
     - 238.32
     - +0.039 %
     - 
     - -3.66
     - 
   * - 27 C
     - 238.31
     - +0.034 %
     - +0.033 %
     - -1.20
     - -1.20
   * - 30 C
     - 238.30
     - +0.030 %
     - 
     - -0.16
     - 
   * - 40 C
     - 238.29
     - +0.026 %
     - 
     - +3.21
     - 
   * - 50 C
     - 238.29
     - +0.027 %
     - 
     - +6.46
     - 
   * - 60 C
     - 238.31
     - +0.036 %
     - 
     - +9.60
     - 
   * - 70 C
     - 238.35
     - +0.054 %
     - +0.085 %
     - +12.65
     - +12.44

In the plain mode the slope does not depend on the trim code. The intercept at 1 uA spans -65.6 mV to
+31.3 mV over the codes at 0 C, -62.6 mV to +43.6 mV at 25 C and -55.4 mV to +67.6 mV at 70 C (model).
Conformance stays between 0.06 % and 0.07 % on the model. In the flat mode the slope stays within 0.08 mV per
decade of 238.29 mV from 0 C to 70 C on the model, and vout - vcm at 1 uA still moves by 23.7 mV, from the PTAT
Iref. The model's intercept differs from the transistors by 0.13 mV at 0 C and 0.23 mV at 70 C in the plain mode
and by 0.14 mV and 0.20 mV in the flat mode, which is the error of the assumed temperature laws.

Long input sweep
----------------

``make model_sweep`` takes the parameters at tt and runs the model and the chain on transistors from
1 nA to 100 uA, 8 points a decade, at 27 C and trim 000. Conformance is referred to the line fitted
from 10 nA to 10 uA. The figures go to ``build/model/model_sweep.csv`` with the columns
``current_a``, ``model_vout_vcm_v``, ``model_conformance_pct``, ``chain_vout_vcm_v``,
``chain_conformance_pct`` and ``difference_mv`` (model less transistors). Every point converged.

.. list-table::
   :header-rows: 1

   * - Input
     - Conformance, model
     - Conformance, transistors
     - Model less transistors
   * - 1 nA
     - +0.07 %
     - -0.95 %
     - -1.085 mV
   * - 10 nA
     - +0.03 %
     - -0.02 %
     - -0.048 mV
   * - 1 uA
     - -0.02 %
     - -0.03 %
     - -0.007 mV
   * - 10 uA
     - +0.07 %
     - +0.08 %
     - +0.020 mV
   * - 100 uA
     - +1.09 %
     - +1.72 %
     - +0.655 mV

Inside 10 nA to 10 uA the model and the transistors agree within 0.05 mV. Below 10 nA they part, to 1.09 mV at
1 nA, where the transistors read about 1 % low in current, and above 10 uA to 0.66 mV at 100 uA. The part at
1 nA grew tenfold when each transdiode became eight instances, which points to leakage at ``sum`` from Q1's
larger collector that the model does not carry; that was not checked further, because both lie outside the
range that the parameters were fitted on.
