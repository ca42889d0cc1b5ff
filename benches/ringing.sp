Twilog vlog ringing testbench
.include benches/dut.inc
.include benches/supplies.inc
.include benches/pins.inc
.include benches/trim_pins.inc
.include benches/flat_pins.inc
.include benches/nodeset.inc

* a 10 % step of input current at 20 us with a 100 ns edge, through the 5 pF source
* The step rises at 10 nA and falls at 10 uA, so both stay inside the range.
.param level=10n ratio=1.1
iinput 0 iin pwl(0 {level} 20u {level} 20.1u {level*ratio})

.control
save v(xdut.vlog) v(vout) v(vcm)

* bottom of the range
alterparam level = 10n
alterparam ratio = 1.1
reset
tran 0.2u 200u
wrdata ringing_10n.txt v(xdut.vlog) v(vout) v(vcm)
destroy

* top of the range
alterparam level = 10u
alterparam ratio = 0.9
reset
tran 0.02u 100u
wrdata ringing_10u.txt v(xdut.vlog) v(vout) v(vcm)
.endc
.end
