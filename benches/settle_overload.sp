Twilog power-up, then settled above the range
.include benches/dut.inc
.include benches/pins.inc
.include benches/trim_pins.inc
.include benches/flat_pins.inc

* supplies ramp from zero with 1 uA in, then the input steps to 50 uA
vsupply vdda 0 pwl(0 0 10u {vdd})
vlogic vddd 0 pwl(0 0 10u {vddd})
iinput 0 iin pwl(0 1u 120u 1u 121u 50u)

.control
tran 0.1u 250u uic
set filetype=ascii
write settle_overload.raw
.endc
.end
