Twilog start-up testbench
.include benches/dut.inc
.include benches/pins.inc

* supplies ramp from zero in 10 us, a sensor current is present throughout
vsupply vdda 0 pwl(0 0 10u {vdd})
vlogic vddd 0 pwl(0 0 10u {vddd})
iinput 0 iin dc 1u

.nodeset v(iin)=1.4 v(vcm)=1.4 v(xdut.vlog)=1.4 v(xdut.ref)=1.4 v(vout)=1.4

.control
* find the live operating point first, the reference for the ramp
save @n.xdut.xbias.xpcr.nsg13_hv_pmos[ids]
op
let iref_now = abs(@n.xdut.xbias.xpcr.nsg13_hv_pmos[ids])
set iref_live = "$&iref_now"
destroy

* ramp from all nodes at zero
tran 0.05u 100u uic
let iref = abs(@n.xdut.xbias.xpcr.nsg13_hv_pmos[ids])
let iref_live = $iref_live
let iref_live_ua = 1e6*iref_live
let iref_final_ua = 1e6*iref[length(iref) - 1]
print iref_live_ua iref_final_ua
wrdata startup.txt iref
.endc
.end
