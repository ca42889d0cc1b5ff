* Twilog reference leg
.subckt refleg ref vcm vlog ib vdda vss

* reference amplifier A2, ref on the non-inverting input
xa2 ref vcm vlog ib vdda vss opamp

* series RC from ref, the loop's left-half-plane zero near 135 kHz
* The RC returns to vcm, not vss, so that ref rises with vcm at power-up instead of waiting
* for Iref to charge 40 pF, which took 90 us at trim code -4.
* A2 and the capacitor are two integrators, so vlog overshoots a fast step of ve by roughly the ratio
* of this zero to the crossover. 30 kOhm keeps the zero about five times below the lowest crossover.
xrz ref rc vss rppd w=1u l=114u b=0
xcz1 rc vcm cap_cmim w=73u l=73u
xcz2 rc vcm cap_cmim w=73u l=73u
xcz3 rc vcm cap_cmim w=73u l=73u
xcz4 rc vcm cap_cmim w=73u l=73u
xcz5 rc vcm cap_cmim w=73u l=73u

.ends refleg
