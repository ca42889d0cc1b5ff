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

.control
* find the live operating point first, the reference for the ramp
* Without the guess the operating point settles on the core's zero-current state, as a self-biased core may.
save @n.xdut.xbias.xpcr.nsg13_hv_pmos[ids]
op
let iref_live_ua = 1e6*abs(@n.xdut.xbias.xpcr.nsg13_hv_pmos[ids])
print iref_live_ua
destroy

* ramp cold from zero
* The guesses are dropped first, because with uic ngspice starts every node at its .nodeset value. The
* ramp then starts with every node at zero, where an operating point at zero supply fails to converge.
alterparam guesses=0
reset
save @n.xdut.xbias.xpcr.nsg13_hv_pmos[ids]
tran 0.05u 100u uic
let iref = abs(@n.xdut.xbias.xpcr.nsg13_hv_pmos[ids])
let iref_final_ua = 1e6*iref[length(iref) - 1]
print iref_final_ua
wrdata startup.txt iref
.endc
.end
