Twilog stress testbench
.include benches/dut.inc

* supplies, first vdda with vddd 200 us late, then vddd with vdda 100 us late, then both slowly together
.param vdda_delay=0 vddd_delay=200u ramp=10u
vsupply vdda 0 pwl(0 0 {vdda_delay + 1n} 0 {vdda_delay + ramp} {vdd})
vlogic vddd 0 pwl(0 0 {vddd_delay + 1n} 0 {vddd_delay + ramp} {vddd})

* mode changes at the end: DAC full scale in test mode, then trim +3, -4 and 000
vwave_test w_test 0 pwl(0 0 1900u 0 1900.001u 1 2000u 1 2000.001u 0)
vwave_range w_range 0 pwl(0 0 1900u 0 1900.001u 1 2000u 1 2000.001u 0)
vwave_code w_code 0 pwl(0 0 1900u 0 1900.001u 31 2000u 31 2000.001u 0)
vwave_trim w_trim 0 pwl(0 0 2050u 0 2050.001u 3 2100u 3 2100.001u -4 2150u -4 2150.001u 0)
vwave_flat w_flat 0 0
vwave_strim w_strim 0 0
.include benches/pin_drive.inc

* overload to 100 uA, then zero and -1 uA input, each followed by 10 nA
iinput 0 iin pwl(0 10n 300u 10n 301u 10u 350u 10u 351u 20u 400u 20u 401u 100u 450u 100u 451u 20u
+ 500u 20u 501u 10u 550u 10u 551u 10n 900u 10n 901u 0 1000u 0 1001u 10n 1300u 10n 1301u -1u
+ 1400u -1u 1401u 10n)
* a step of the input to 100 uA in 1 us at step_us, off until the runs across the power-up hold's release
.param step_us=1e6 step_amp=0
istep 0 iin pwl(0 0 {step_us*1e-6} 0 {step_us*1e-6 + 1e-6} {step_amp})

.control
save v(iin) v(vout) v(xdut.xcore.ve) v(xdut.ref) v(xdut.xbias.q1c) v(xdut.xbias.q2c) v(xdut.xbias.q2e)
+ v(xdut.xbias.vcm_raw) v(xdut.xbias.qvm) v(vtest) v(vdda) v(vddd)
tran 1u 2200u uic
let vce_q1 = v(iin) - v(xdut.xcore.ve)
let vce_q2 = v(xdut.ref) - v(xdut.xcore.ve)
let vce_bias1 = v(xdut.xbias.q1c)
let vce_bias2 = v(xdut.xbias.q2c) - v(xdut.xbias.q2e)
let vce_vcm2 = v(xdut.xbias.vcm_raw) - v(xdut.xbias.qvm)
let vce_vcm1 = v(xdut.xbias.qvm)
wrdata stress_vddd_late.txt v(vout) vce_q1 vce_q2 vce_bias1 vce_bias2 vce_vcm2 vce_vcm1 v(vtest)
destroy

alterparam vdda_delay = 100u
alterparam vddd_delay = 0
reset
tran 1u 300u uic
let vce_q1 = v(iin) - v(xdut.xcore.ve)
let vce_q2 = v(xdut.ref) - v(xdut.xcore.ve)
let vce_bias1 = v(xdut.xbias.q1c)
let vce_bias2 = v(xdut.xbias.q2c) - v(xdut.xbias.q2e)
let vce_vcm2 = v(xdut.xbias.vcm_raw) - v(xdut.xbias.qvm)
let vce_vcm1 = v(xdut.xbias.qvm)
wrdata stress_vddd_first.txt v(vout) vce_q1 vce_q2 vce_bias1 vce_bias2 vce_vcm2 vce_vcm1 v(vtest)
destroy

* cold start, both supplies over 500 us with 10 uA at the input throughout, as from a lit photodiode
alterparam vdda_delay = 0
alterparam ramp = 500u
reset
alter @iinput[pwl] = [ 0 10u 1 10u ]
tran 1u 800u uic
let vce_q1 = v(iin) - v(xdut.xcore.ve)
let vce_q2 = v(xdut.ref) - v(xdut.xcore.ve)
let vce_bias1 = v(xdut.xbias.q1c)
let vce_bias2 = v(xdut.xbias.q2c) - v(xdut.xbias.q2e)
let vce_vcm2 = v(xdut.xbias.vcm_raw) - v(xdut.xbias.qvm)
let vce_vcm1 = v(xdut.xbias.qvm)
wrdata stress_cold.txt v(vout) vce_q1 vce_q2 vce_bias1 vce_bias2 vce_vcm2 vce_vcm1 v(vtest)
destroy

* both supplies over 10 us with 10 nA rising with them, then a step to 100 uA in 1 us at times across the
* power-up hold's release (notready falls to ground about 50 us to 80 us after the ramp's start over the corners)
alterparam ramp = 10u
alterparam step_amp = 99.99u
foreach step 30 35 40 45 50 55 60 65 70
  alterparam step_us = $step
  reset
  alter @iinput[pwl] = [ 0 0 10u 10n ]
  save v(iin) v(vout) v(xdut.xcore.ve) v(xdut.ref) v(xdut.xbias.q1c) v(xdut.xbias.q2c) v(xdut.xbias.q2e)
+ v(xdut.xbias.vcm_raw) v(xdut.xbias.qvm) v(vtest)
* the time step capped at 0.5 us: at 1 us the run stepped at 55 us stopped on a time step at slow
  tran 0.5u 100u uic
  let vce_q1 = v(iin) - v(xdut.xcore.ve)
  let vce_q2 = v(xdut.ref) - v(xdut.xcore.ve)
  let vce_bias1 = v(xdut.xbias.q1c)
  let vce_bias2 = v(xdut.xbias.q2c) - v(xdut.xbias.q2e)
  let vce_vcm2 = v(xdut.xbias.vcm_raw) - v(xdut.xbias.qvm)
  let vce_vcm1 = v(xdut.xbias.qvm)
  wrdata stress_step_{$step}.txt v(vout) vce_q1 vce_q2 vce_bias1 vce_bias2 vce_vcm2 vce_vcm1 v(vtest)
  destroy
end
.endc
.end
