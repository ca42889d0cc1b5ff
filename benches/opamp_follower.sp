opamp unity follower into 12 pF

.param ib_ua = 5
.param vcm = 1.4
.param step = 0.05

vdd vdda 0 {vdd}

* Close a unity follower into 12 pF
xf inp out out bias vdda 0 opamp
ibias bias 0 {ib_ua*1u}
vin inp 0 pwl(0 {vcm} 1u {vcm} 1.01u {vcm+step} 6u {vcm+step} 6.01u {vcm})
cload out 0 12p

.control
save inp out i(vdd)

* Sweep the input common mode
dc vin 0.8 2.0 0.01
let error = (v(out)-v(inp))*1e3
meas dc err_cm1v0_mv find error at=1.0
meas dc err_cm1v4_mv find error at=1.4
meas dc err_cm1v8_mv find error at=1.8

* Step 50 mV up and down
tran 2n 11u 0 5n
meas tran isupply avg i(vdd) from=0.5u to=0.95u
let idd_ua = -isupply*1e6
meas tran vtop find v(out) at=5.9u
meas tran vbottom find v(out) at=10.9u
meas tran vpeak max v(out) from=1u to=6u
let overshoot_pct = 100*(vpeak-vtop)/(vtop-vbottom)
* Find the last exit from a 1 % band
let band = 0.01*(vtop-vbottom)
let eup = abs(v(out)-vtop)
let edown = abs(v(out)-vbottom)
meas tran tup when eup=band cross=last from=1u to=6u
meas tran tdown when edown=band cross=last from=6u to=11u
let settle_up_us = (tup-1.01u)*1e6
let settle_down_us = (tdown-6.01u)*1e6
print idd_ua overshoot_pct settle_up_us settle_down_us
.endc

.end
