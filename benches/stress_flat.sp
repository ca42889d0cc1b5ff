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

* 1 uA while the circuit powers up, then 100 uA, zero and -1 uA, each followed by 10 nA
iinput 0 iin pwl(0 1u 100u 1u 101u 100u 150u 100u 151u 10n 500u 10n 501u 0 600u 0 601u 10n
+ 950u 10n 951u -1u 1050u -1u 1051u 10n)

.control
save v(iin) v(vout) v(vcm) v(xdut.vlog) v(xdut.xcore.ve) v(xdut.ref) v(xdut.xbias.q1c) v(xdut.xbias.q2c)
+ v(xdut.xbias.q2e) v(xdut.xbias.vcm_raw) v(xdut.xbias.qvm)
tran 0.2u 1400u uic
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
