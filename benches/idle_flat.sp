Twilog flat-mode supply current testbench
.include benches/dut.inc
.include benches/pins.inc
.include benches/trim_pins.inc
.include benches/flat_pins.inc

* supplies ramp from zero, test mode off, flat mode on at strim 0, 1 uA in
vsupply vdda 0 pwl(0 0 10u {vdd})
vlogic vddd 0 pwl(0 0 10u {vddd})
iinput 0 iin dc 1u

* copy of the string's head piece (xrba to xrbd, q2e to ru3), which carries the core's current at every trim code
* Iref is read across that piece, because a device inside a drawn block can't be probed: the extraction
* renumbers its MOS. The core mirrors this current 1:1 into iref, less Q2's base current.
vhead head 0 dc 35m
xhead1 head head1 0 rppd w=1u l=34.265u b=0
xhead2 head1 head2 0 rppd w=1u l=34.265u b=0
xhead3 head2 head3 0 rppd w=1u l=34.265u b=0
xhead4 head3 0 0 rppd w=1u l=34.265u b=0

.control
alterparam flat_in=1
reset
save i(vsupply) i(vlogic) v(vout) v(vcm) v(xdut.fl) v(xdut.xbias.q2e) v(xdut.xbias.ru3) v(head) i(vhead)
tran 0.1u 150u uic

* average both supplies
meas tran idda avg i(vsupply) from=100u to=150u
meas tran iddd avg i(vlogic) from=100u to=150u
let idd_ma = -1e3*(idda + iddd)
let iddd_ua = -1e6*iddd
print idd_ma iddd_ua

* check that the core came up, over the same window
let difference = v(vout) - v(vcm)
meas tran vout_vcm avg difference from=100u to=150u
let core = (v(xdut.xbias.q2e) - v(xdut.xbias.ru3))*abs(i(vhead))/v(head)
meas tran iref avg core from=100u to=150u
let vout_vcm_1ua_mv = 1e3*vout_vcm
let iref_ua = 1e6*abs(iref)
print vout_vcm_1ua_mv iref_ua

* the flat line at the buffer, which must be high
meas tran flat_line avg v(xdut.fl) from=100u to=150u
let flat_line_v = flat_line
print flat_line_v
.endc
.end
