Twilog supply current testbench
.include benches/dut.inc
.include benches/pins.inc
.include benches/trim_pins.inc
.include benches/flat_pins.inc

* supplies ramp from zero, test mode off, 1 uA in
vsupply vdda 0 pwl(0 0 10u {vdd})
vlogic vddd 0 pwl(0 0 10u {vddd})
iinput 0 iin dc 1u

.control
save i(vsupply) i(vlogic) v(vout) v(vcm) @n.xdut.xbias.xpcr.nsg13_hv_pmos[ids]
tran 0.1u 150u uic

* average both supplies
meas tran idda avg i(vsupply) from=100u to=150u
meas tran iddd avg i(vlogic) from=100u to=150u
let idd_ma = -1e3*(idda + iddd)
let iddd_ua = -1e6*iddd
print idd_ma iddd_ua

* check that the core came up, over the same window
* With the core dead, vout - vcm still reads within tens of mV of zero, so liveness is judged on Iref.
let difference = v(vout) - v(vcm)
meas tran vout_vcm avg difference from=100u to=150u
meas tran vcm_avg avg v(vcm) from=100u to=150u
meas tran iref avg @n.xdut.xbias.xpcr.nsg13_hv_pmos[ids] from=100u to=150u
let vout_vcm_1ua_mv = 1e3*vout_vcm
let vcm_v = vcm_avg
let iref_ua = 1e6*abs(iref)
print vout_vcm_1ua_mv vcm_v iref_ua
.endc
.end
