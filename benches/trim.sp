Twilog trim testbench
.include benches/dut.inc

* supplies ramp from zero at code -4
vsupply vdda 0 pwl(0 0 10u {vdd})
vlogic vddd 0 pwl(0 0 10u {vddd})

* 1 uA forced into iin with test mode off, as on the prober
iinput 0 iin dc 1u

* trim codes -4 to +3, 20 us each from 60 us
vwave_test w_test 0 0
vwave_range w_range 0 0
vwave_code w_code 0 0
vwave_trim w_trim 0 pwl(0 -4 80u -4 80.001u -3 100u -3 100.001u -2 120u -2 120.001u -1 140u -1 140.001u 0
+ 160u 0 160.001u 1 180u 1 180.001u 2 200u 2 200.001u 3)
vwave_flat w_flat 0 0
vwave_strim w_strim 0 0
.include benches/pin_drive.inc

.control
save v(vout) v(vcm)
tran 0.1u 220u uic
let offset = v(vout) - v(vcm)
wrdata trim.txt offset
.endc
.end
