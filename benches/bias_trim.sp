bias block trim steps

.param code = 0

vdd vdda 0 {vdd}

.include benches/thermometer.inc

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

.control
save viref#branch vidac#branch

* step through the eight codes
alterparam code = -4
reset
op
echo code -4 done
alterparam code = -3
reset
op
echo code -3 done
alterparam code = -2
reset
op
echo code -2 done
alterparam code = -1
reset
op
echo code -1 done
alterparam code = 0
reset
op
echo code 0 done
alterparam code = 1
reset
op
echo code 1 done
alterparam code = 2
reset
op
echo code 2 done
alterparam code = 3
reset
op
echo code 3 done

* collect the runs
setplot new
let iref_ua_m4 = op1.viref#branch*1e6
let iref_ua_m3 = op2.viref#branch*1e6
let iref_ua_m2 = op3.viref#branch*1e6
let iref_ua_m1 = op4.viref#branch*1e6
let iref_ua_0 = op5.viref#branch*1e6
let iref_ua_p1 = op6.viref#branch*1e6
let iref_ua_p2 = op7.viref#branch*1e6
let iref_ua_p3 = op8.viref#branch*1e6
let dac_ratio_0 = op5.vidac#branch/op5.viref#branch

* compute ratios and steps
let ratio_m4 = iref_ua_m4/iref_ua_0
let ratio_p3 = iref_ua_p3/iref_ua_0
let steps = vector(7)
let steps[0] = iref_ua_m3/iref_ua_m4
let steps[1] = iref_ua_m2/iref_ua_m3
let steps[2] = iref_ua_m1/iref_ua_m2
let steps[3] = iref_ua_0/iref_ua_m1
let steps[4] = iref_ua_p1/iref_ua_0
let steps[5] = iref_ua_p2/iref_ua_p1
let steps[6] = iref_ua_p3/iref_ua_p2
let step_min_pct = 100*(vecmin(steps)-1)
let step_max_pct = 100*(vecmax(steps)-1)
print iref_ua_m4 iref_ua_m3 iref_ua_m2 iref_ua_m1 iref_ua_0 iref_ua_p1 iref_ua_p2 iref_ua_p3
print ratio_m4 ratio_p3 step_min_pct step_max_pct dac_ratio_0
.endc
.end
