Twilog flat-mode bandwidth testbench
.include benches/dut.inc
.include benches/supplies.inc
.include benches/pins.inc
.include benches/trim_pins.inc
.include benches/flat_pins.inc
.include benches/nodeset.inc

* the shared guesses hold the flat line low, so its shifter is guessed in the flat mode here
.nodeset v(xdut.fen)={vddd} v(xdut.xls.inb15)=0 v(xdut.xls.x15)={vdd} v(xdut.xls.xb15)=0 v(xdut.fl)={vdd} v(xdut.flb)=0

* 10 nA with a small-signal current on top, through the 5 pF source, flat mode at strim 0
* The operating point is found at 1 uA, where the guess was taken, and the input then steps to 10 nA.
.param level=1u
iinput 0 iin dc {level} ac 1


.control
save v(vout)
alterparam flat_in=1
reset
op

* step to 10 nA without a reset, so that this operating point starts from the one at 1 uA
alter iinput dc = 10n
ac dec 40 10 1meg
let magnitude = abs(v(vout))
wrdata bandwidth.txt magnitude
.endc
.end
