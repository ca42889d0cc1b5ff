Twilog trim testbench
.include benches/dut.inc

* supplies ramp from zero at code -4
vsupply vdda 0 pwl(0 0 10u {vdd})
vlogic vddd 0 pwl(0 0 10u {vddd})

* 1 uA forced into iin with test mode off, as on the prober
iinput 0 iin dc 1u

* trim codes -4 to +3: -4 from power-up until 80 us, then 15 us each
vwave_test w_test 0 0
vwave_range w_range 0 0
vwave_code w_code 0 0
vwave_trim w_trim 0 pwl(0 -4 80u -4 80.001u -3 95u -3 95.001u -2 110u -2 110.001u -1 125u -1 125.001u 0
+ 140u 0 140.001u 1 155u 1 155.001u 2 170u 2 170.001u 3)
vwave_flat w_flat 0 0
vwave_strim w_strim 0 0
.include benches/pin_drive.inc

.control
save v(vout) v(vcm)
tran 0.5u 185u uic
let offset = v(vout) - v(vcm)
wrdata trim.txt offset
.endc
.end
