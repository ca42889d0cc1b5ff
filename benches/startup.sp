Twilog start-up testbench
.include benches/dut.inc
.include benches/pins.inc
.include benches/trim_pins.inc
.include benches/flat_pins.inc
.param guesses=1
.if (guesses)
.include benches/nodeset.inc
.endif

* supplies ramp from zero in 10 us, a sensor current is present throughout
* The dc values serve the live operating point only.
vsupply vdda 0 dc {vdd} pwl(0 0 10u {vdd})
vlogic vddd 0 dc {vddd} pwl(0 0 10u {vddd})
.param level=1u
iinput 0 iin dc {level}

* copy of the string's head piece (xrba to xrbd, q2e to ru3), which carries the core's current at every trim code
* Iref is read across that piece, because a device inside a drawn block can't be probed: the extraction
* renumbers its MOS. The core mirrors this current 1:1 into iref, less Q2's base current.
vhead head 0 dc 35m
xhead1 head head1 0 rppd w=1u l=34.265u b=0
xhead2 head1 head2 0 rppd w=1u l=34.265u b=0
xhead3 head2 head3 0 rppd w=1u l=34.265u b=0
xhead4 head3 0 0 rppd w=1u l=34.265u b=0

.control
* find the live operating point first, the reference for the ramp
* Without the guess the operating point settles on the core's zero-current state, as a self-biased core may.
save v(xdut.xbias.q2e) v(xdut.xbias.ru3) v(head) i(vhead)
op
let iref_live_ua = 1e6*(v(xdut.xbias.q2e) - v(xdut.xbias.ru3))*abs(i(vhead))/v(head)
print iref_live_ua
destroy

* ramp cold from zero
* The guesses are dropped first, because with uic ngspice starts every node at its .nodeset value. The
* ramp then starts with every node at zero, where an operating point at zero supply fails to converge.
alterparam guesses=0
reset
save v(xdut.xbias.q2e) v(xdut.xbias.ru3) v(head) i(vhead)
tran 0.05u 100u uic
let iref = (v(xdut.xbias.q2e) - v(xdut.xbias.ru3))*abs(i(vhead))/v(head)
let iref_final_ua = 1e6*iref[length(iref) - 1]
print iref_final_ua
wrdata startup.txt iref
.endc
.end
