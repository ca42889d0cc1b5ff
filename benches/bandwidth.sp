Twilog bandwidth testbench
.include benches/dut.inc
.include benches/supplies.inc
.include benches/pins.inc
.include benches/trim_pins.inc
.include benches/flat_pins.inc
.include benches/nodeset.inc

* 10 nA with a small-signal current on top, through the 5 pF source
* The operating point is found at 1 uA, where the guess was taken, and the input then steps to 10 nA.
.param level=1u
iinput 0 iin dc {level} ac 1


.control
save v(vout)
op

* step to 10 nA without a reset, so that this operating point starts from the one at 1 uA
alter iinput dc = 10n
ac dec 40 10 1meg
let magnitude = abs(v(vout))
wrdata bandwidth.txt magnitude
destroy

* step up the range for the datasheet's curve, each point from the one below
alter iinput dc = 100n
ac dec 20 10 10meg
let magnitude = abs(v(vout))
wrdata bandwidth_100n.txt magnitude
destroy
alter iinput dc = 1u
ac dec 20 10 10meg
let magnitude = abs(v(vout))
wrdata bandwidth_1u.txt magnitude
destroy
alter iinput dc = 10u
ac dec 20 10 10meg
let magnitude = abs(v(vout))
wrdata bandwidth_10u.txt magnitude
.endc
.end
