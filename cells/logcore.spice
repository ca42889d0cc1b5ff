* Twilog log core
.subckt logcore sum sense vcm vlog ref ib iauxp iauxn vdda vss

* transdiodes, each side two Nx=2 devices
* The layout adds shorted dummies at both ends of the row.
* Self-heating is off because it stalls the operating point at zero current, and 7 uW at 10 uA heats Q1 by 0.02 K (0.05 mV).
xq1a sum vcm ve vss npn13G2 Nx=2 selft=0
xq1b sum vcm ve vss npn13G2 Nx=2 selft=0
xq2a ref vlog ve vss npn13G2 Nx=2 selft=0
xq2b ref vlog ve vss npn13G2 Nx=2 selft=0

* log amplifier A1
* Its inverting input is the port sense, joined to sum at the top level, so that a testbench can break the loop at a gate.
xa1 vcm sense a1out ib vdda vss opamp

* feedback capacitor, 12 pF in four plates with the bottom plate on a1out
xcf1 sum a1out cap_cmim w=44.7u l=44.7u
xcf2 sum a1out cap_cmim w=44.7u l=44.7u
xcf3 sum a1out cap_cmim w=44.7u l=44.7u
xcf4 sum a1out cap_cmim w=44.7u l=44.7u

* emitter resistor, 25 kOhm caps g near 1/RE at 10 uA
xre a1out ve vss rppd w=1u l=96u

* overload path, off while a1out stays above about 0.25 V
* Mov is 270 times Mg in W/L. By hand it carries about 0.2 uA at the lowest normal a1out and 100 uA near the rail.
xmg iauxp iauxp vss vss sg13_hv_nmos w=1u l=4u
xmov ve iauxp a1out vss sg13_hv_nmos w=34u l=0.5u

* emitter clamp threshold, vcm less 1 uA through 205 kOhm
* Iaux follows the trim, so by hand the depth runs from 0.12 V (slow, code -4) to 0.34 V (fast, code +3). 205 kOhm keeps
* the deepest case 70 mV above Q1's Vbe at 10 nA and 70 C, so the clamp never acts inside the range.
xrx vcm xclamp vss rppd w=0.5u l=403u
xmr iauxn iauxn xclamp xclamp sg13_hv_pmos w=10u l=2u

* emitter clamp, a comparator on ve
* Mc is a tenth of the replica, so it passes 0.1 uA when ve reaches the threshold and outruns the 0.1 uA
* sink Mi. Below the threshold its own current, and so its load on ve, falls e-fold every 40 mV.
* Mo then sinks all that A1 can source (45 uA) with ve only millivolts above the threshold.
* Mo sinks at a1out, not ve, so A1's output stays within Iref*RE of ve while clamped and
* has only the 0.2 V to the 10 nA operating point to travel on recovery.
xmc cmp iauxn ve ve sg13_hv_pmos w=1u l=2u
xmi cmp iauxp vss vss sg13_hv_nmos w=0.5u l=20u
xcd cmp vss cap_cmim w=10u l=10u
xmo a1out cmp vss vss sg13_hv_nmos w=4u l=0.5u

* sum hold, on only while the clamp acts
* It charges sum to vcm at power-up, which 10 nA alone would take milliseconds to do, and feeds a
* reversed input from vcm. Off, it sits with sum and vcm equal, so it adds only junction leakage.
xmhn holdb cmp vss vss sg13_hv_nmos w=1u l=1u
xmhp holdb vss vdda vdda sg13_hv_pmos w=0.3u l=20u
* Its on-resistance near 100 kOhm leaves A1 a millivolt of error at 10 nA, enough to leave the clamp quickly.
xmh sum holdb vcm vcm sg13_hv_pmos w=0.5u l=4u

* wire loads
xcw1 sum vss cparasitic c=30f
xcw2 ve vss cparasitic c=20f
xcw3 a1out vss cparasitic c=20f
xcw4 ref vss cparasitic c=15f
xcw5 vlog vss cparasitic c=15f
.ends logcore
