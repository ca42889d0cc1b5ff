Twilog flat-mode stress testbench
.include benches/dut.inc

* both supplies ramp together, flat mode on from the start at strim 0
vsupply vdda 0 pwl(0 0 10u {vdd})
vlogic vddd 0 pwl(0 0 10u {vddd})
vwave_test w_test 0 0
vwave_range w_range 0 0
vwave_code w_code 0 0
vwave_trim w_trim 0 0
vwave_flat w_flat 0 1
vwave_strim w_strim 0 0
.include benches/pin_drive.inc

* 1 uA while the circuit powers up, then the overload of the plain stress testbench (10, 20, 100, 20, 10 uA),
* 10 nA, zero, 10 nA, -1 uA and 10 nA, and last a step from 1 uA straight to 100 uA in 1 us
iinput 0 iin pwl(0 1u 100u 1u 101u 10u 150u 10u 151u 20u 200u 20u 201u 100u 250u 100u 251u 20u
+ 300u 20u 301u 10u 350u 10u 351u 10n 700u 10n 701u 0 800u 0 801u 10n 1150u 10n 1151u -1u 1250u -1u 1251u 10n
+ 1600u 10n 1601u 1u 1650u 1u 1651u 100u)

.control
save v(iin) v(vout) v(vcm) v(xdut.vlog) v(xdut.xcore.ve) v(xdut.ref) v(xdut.xbias.q1c) v(xdut.xbias.q2c)
+ v(xdut.xbias.q2e) v(xdut.xbias.vcm_raw) v(xdut.xbias.qvm)
tran 0.5u 1700u uic
let vce_q1 = v(iin) - v(xdut.xcore.ve)
let vce_q2 = v(xdut.ref) - v(xdut.xcore.ve)
let vce_bias1 = v(xdut.xbias.q1c)
let vce_bias2 = v(xdut.xbias.q2c) - v(xdut.xbias.q2e)
let vce_vcm2 = v(xdut.xbias.vcm_raw) - v(xdut.xbias.qvm)
let vce_vcm1 = v(xdut.xbias.qvm)
let out = v(vout) - v(vcm)
let log = v(xdut.vlog) - v(vcm)
wrdata stress_flat.txt out log vce_q1 vce_q2 vce_bias1 vce_bias2 vce_vcm2 vce_vcm1 v(vout)
.endc
.end
