Twilog bandwidth testbench
.include benches/dut.inc
.include benches/supplies.inc
.include benches/pins.inc
.include benches/trim_pins.inc
.include benches/nodeset.inc

* 10 nA with a small-signal current on top, through the 5 pF source
.param level=10n
iinput 0 iin dc {level} ac 1


.control
save v(vout)
ac dec 40 10 1meg
let magnitude = abs(v(vout))
wrdata bandwidth.txt magnitude
.endc
.end
