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
* Mov is 270 times Mg in W/L, so it carries about 0.2 uA at the lowest normal a1out and 100 uA near the rail
xmg iauxp iauxp vss vss sg13_hv_nmos w=1u l=4u
xmov ve iauxp a1out vss sg13_hv_nmos w=34u l=0.5u

* emitter clamp threshold, vcm less 1 uA through 300 kOhm
xrx vcm xclamp vss rppd w=0.5u l=577u
* replica and clamp matched 1:1 to keep the clamp's leakage out of the loop at 10 nA
xmr iauxn iauxn xclamp xclamp sg13_hv_pmos w=2u l=2u
xmc vss iauxn ve ve sg13_hv_pmos w=2u l=2u

* wire loads
xcw1 sum vss cparasitic c=30f
xcw2 ve vss cparasitic c=20f
xcw3 a1out vss cparasitic c=20f
xcw4 ref vss cparasitic c=15f
xcw5 vlog vss cparasitic c=15f
.ends logcore
