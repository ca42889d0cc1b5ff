Twilog log law testbench
.include benches/dut.inc
.include benches/supplies.inc
.include benches/pins.inc
.include benches/trim_pins.inc
.include benches/flat_pins.inc
.include benches/nodeset.inc

* input current 10^v(decade) x 10 nA, from 1 nA to 10 uA
* Both sweeps start at 1 uA, so the guess is taken there.
.param level=1u
vdecade decade 0 0
binput 0 iin i='1e-8*pow(10, v(decade))'


.control
* sweep up and down from 1 uA, where the operating-point guess was taken
save v(decade) v(vout) v(vcm) v(xdut.xcore.a1out) v(xdut.xcore.ve)
dc vdecade 2 3 0.25
let current = 1e-8*10^v(decade)
wrdata law_up.txt current v(vout) v(vcm)
let a1out_10u_v = v(xdut.xcore.a1out)[4]
let vout_10u_v = v(vout)[4]
print a1out_10u_v vout_10u_v
destroy

dc vdecade 2 -1 -0.25
let current = 1e-8*10^v(decade)
wrdata law_down.txt current v(vout) v(vcm)
let vout_10n_v = v(vout)[8]
print vout_10n_v
.endc
.end
