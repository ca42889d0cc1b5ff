bias block operating point

vdd vdda 0 {vdd}

* set trim code 000
vu1 up1 0 0
vu2 up2 0 0
vu3 up3 0 0
vu1b up1b 0 {vdd}
vu2b up2b 0 {vdd}
vu3b up3b 0 {vdd}
vd1 dn1 0 0
vd2 dn2 0 0
vd3 dn3 0 0
vd4 dn4 0 0
vd1b dn1b 0 {vdd}
vd2b dn2b 0 {vdd}
vd3b dn3b 0 {vdd}
vd4b dn4b 0 {vdd}

xbias up1 up2 up3 up1b up2b up3b dn1 dn2 dn3 dn4 dn1b dn2b dn3b dn4b
+ iref idac iauxp iauxn ib1 ib2 ib3 vcm vcm vdda 0 bias

* hold the outputs at their working voltages
viref iref 0 1.4
vidac idac 0 1.4
viauxp iauxp 0 1.0
viauxn iauxn 0 0.9
vib1 ib1 0 {vdd-0.8}
vib2 ib2 0 {vdd-0.8}
vib3 ib3 0 {vdd-0.8}
cvcm vcm 0 20p
vload vload 0 {vdd}
rvcmp vload vcm 1Meg
rvcmn vcm 0 500k

* price the vcm buffer with a separate follower, rebiased below to the block's own IB
vdda4 vdda4 0 {vdd}
xa4 vin4 va4 va4 iba4 vdda4 0 opamp
iba4 iba4 0 5u
vina4 vin4 0 1.4

.control
save vdd#branch viref#branch vidac#branch viauxp#branch viauxn#branch vib1#branch vib2#branch vib3#branch vdda4#branch
+ vcm xbias.q1c xbias.q2c xbias.q2e xbias.qvm xbias.vcm_raw xbias.start xbias.pcg xbias.na
op

* rebias the reference follower and solve again
let ib_sink = -(i(vib1)+i(vib2)+i(vib3))/3
alter iba4 dc = ib_sink
op

* collect the figures
let iref_ua = i(viref)*1e6
let idac_ua = i(vidac)*1e6
let iauxp_ua = i(viauxp)*1e6
let iauxn_ua = -i(viauxn)*1e6
let ib_ua = -(i(vib1)+i(vib2)+i(vib3))*1e6/3
let vcm_v = v(vcm)
let idd_ua = -i(vdd)*1e6
let idd_buffer_ua = -i(vdda4)*1e6
let idd_core_ua = idd_ua - idd_buffer_ua

* take the largest npn Vce
let vce_q1 = v(xbias.q1c)
let vce_q2 = v(xbias.q2c)-v(xbias.q2e)
let vce_qv1 = v(xbias.qvm)
let vce_qv2 = v(xbias.vcm_raw)-v(xbias.qvm)
let vce_max_v = vecmax(vce_q1)
if vce_q2 > vce_max_v
  let vce_max_v = vce_q2
end
if vce_qv1 > vce_max_v
  let vce_max_v = vce_qv1
end
if vce_qv2 > vce_max_v
  let vce_max_v = vce_qv2
end

let vcm_raw_v = v(xbias.vcm_raw)
let start_v = v(xbias.start)
let pcg_v = v(xbias.pcg)
let na_v = v(xbias.na)
print iref_ua idac_ua iauxp_ua iauxn_ua ib_ua vcm_v vcm_raw_v idd_ua idd_buffer_ua idd_core_ua
print vce_q1 vce_q2 vce_qv1 vce_qv2 vce_max_v start_v pcg_v na_v
.endc
.end
