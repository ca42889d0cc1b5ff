Twilog power-up to a settled state
.include benches/dut.inc
.include benches/pins.inc
.include benches/trim_pins.inc

* supplies ramp from zero, 1 uA in, normal mode
vsupply vdda 0 pwl(0 0 10u {vdd})
vlogic vddd 0 pwl(0 0 10u {vddd})
iinput 0 iin dc 1u

.control
tran 0.1u 120u uic
set filetype=ascii
write settle.raw
.endc
.end
