Twilog start-up testbench
.include benches/dut.inc
.include benches/pins.inc
.include benches/trim_pins.inc
.include benches/nodeset.inc

* supplies ramp from zero in 10 us, a sensor current is present throughout
* The dc values serve the live operating point only.
vsupply vdda 0 dc {vdd} pwl(0 0 10u {vdd})
vlogic vddd 0 dc {vddd} pwl(0 0 10u {vddd})
iinput 0 iin dc 1u

.control
* find the live operating point first, the reference for the ramp
* Without the guess the operating point settles on the core's zero-current state, as a self-biased core may.
save @n.xdut.xbias.xpcr.nsg13_hv_pmos[ids]
op
let iref_live_ua = 1e6*abs(@n.xdut.xbias.xpcr.nsg13_hv_pmos[ids])
print iref_live_ua
destroy

* ramp from the operating point at zero supply
* The supplies' dc values are set to zero because the transient's starting point takes them, not the
* pwl values. uic is not used because ngspice then starts every node at its .nodeset value, a live
* state with the supply collapsed.
alter vsupply dc = 0
alter vlogic dc = 0
tran 0.05u 100u
let iref = abs(@n.xdut.xbias.xpcr.nsg13_hv_pmos[ids])
let iref_final_ua = 1e6*iref[length(iref) - 1]
print iref_final_ua
wrdata startup.txt iref
.endc
.end
