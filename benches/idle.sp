Twilog supply current testbench
.include benches/dut.inc
.include benches/pins.inc
.include benches/trim_pins.inc

* supplies ramp from zero, test mode off, 1 uA in
vsupply vdda 0 pwl(0 0 10u {vdd})
vlogic vddd 0 pwl(0 0 10u {vddd})
iinput 0 iin dc 1u

.control
tran 0.1u 150u uic
meas tran idda avg i(vsupply) from=100u to=150u
meas tran iddd avg i(vlogic) from=100u to=150u
let idd_ma = -1e3*(idda + iddd)
let iddd_ua = -1e6*iddd
print idd_ma iddd_ua
.endc
.end
