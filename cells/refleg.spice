* Twilog reference leg
.subckt refleg ref vcm vlog ib vdda vss

* reference amplifier A2, ref on the non-inverting input
xa2 ref vcm vlog ib vdda vss opamp

* series RC from ref, the loop's left-half-plane zero near 265 kHz
xrz ref rc vss rppd w=1u l=57u
xcz1 rc vss cap_cmim w=73u l=73u
xcz2 rc vss cap_cmim w=73u l=73u
xcz3 rc vss cap_cmim w=73u l=73u
xcz4 rc vss cap_cmim w=73u l=73u
xcz5 rc vss cap_cmim w=73u l=73u

* wire loads
xcw1 rc vss cparasitic c=10f
.ends refleg
