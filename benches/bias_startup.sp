bias block start-up from a supply ramp

vdd vdda 0 pwl(0 0 10u {vdd})

* set trim code 000, complements following the supply
vu1 up1 0 0
vu2 up2 0 0
vu3 up3 0 0
vd1 dn1 0 0
vd2 dn2 0 0
vd3 dn3 0 0
vd4 dn4 0 0
rpu1 vdda up1b 1k
rpu2 vdda up2b 1k
rpu3 vdda up3b 1k
rpd1 vdda dn1b 1k
rpd2 vdda dn2b 1k
rpd3 vdda dn3b 1k
rpd4 vdda dn4b 1k

xbias up1 up2 up3 up1b up2b up3b dn1 dn2 dn3 dn4 dn1b dn2b dn3b dn4b
+ iref idac iauxp iauxn ib1 ib2 ib3 vcm vcm vdda 0 bias

* load iref with a transdiode stack and the rest with resistors
viref iref iref_load 0
xqa iref_load iref_load qam 0 npn13G2 Nx=2
xqb qam qam 0 0 npn13G2 Nx=2
ridac idac 0 1.4meg
riauxp iauxp 0 1Meg
riauxn vdda iauxn 2Meg
rib1 vdda ib1 100k
rib2 vdda ib2 100k
rib3 vdda ib3 100k
cvcm vcm 0 20p

.control
save viref#branch vcm vdda xbias.start xbias.q1c xbias.q2c xbias.q2e xbias.vcm_raw xbias.qvm
tran 20n 100u 0 50n

* find the last time outside 5 % of the final value
let iref_now = viref#branch
let iref_final = iref_now[length(iref_now)-1]
let outside = abs(iref_now - iref_final) gt 0.05*abs(iref_final)
let time_us = vecmax(time*outside)*1e6
let iref_final_ua = iref_final*1e6
let vcm_final_v = v(vcm)[length(time)-1]
let start_final_v = v(xbias.start)[length(time)-1]

* take the largest npn Vce during the ramp
let vce_q2 = v(xbias.q2c)-v(xbias.q2e)
let vce_qv2 = v(xbias.vcm_raw)-v(xbias.qvm)
let vce_max_v = vecmax(v(xbias.q1c))
if vecmax(vce_q2) > vce_max_v
  let vce_max_v = vecmax(vce_q2)
end
if vecmax(v(xbias.qvm)) > vce_max_v
  let vce_max_v = vecmax(v(xbias.qvm))
end
if vecmax(vce_qv2) > vce_max_v
  let vce_max_v = vecmax(vce_qv2)
end
print time_us iref_final_ua vcm_final_v start_final_v vce_max_v
.endc
.end
