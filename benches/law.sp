Twilog log law testbench
.include benches/dut.inc
.include benches/supplies.inc
.include benches/pins.inc
.include benches/trim_pins.inc
.include benches/nodeset.inc

* input current 10^v(decade) nA, swept from 1 nA to 10 uA
vdecade decade 0 0
binput 0 iin i='1e-8*pow(10, v(decade))'


.control
save v(decade) v(vout) v(vcm) v(xdut.xcore.a1out) v(xdut.xcore.ve) @n.xdut.xcore.xa1.xm6.nsg13_hv_nmos[vds] @n.xdut.xcore.xa1.xm6.nsg13_hv_nmos[vdss]
dc vdecade -1 3 0.25
let current = 1e-8*10^v(decade)
let headroom = @n.xdut.xcore.xa1.xm6.nsg13_hv_nmos[vds] - @n.xdut.xcore.xa1.xm6.nsg13_hv_nmos[vdss]
wrdata law.txt current v(vout) v(vcm)
let a1out_10u_v = v(xdut.xcore.a1out)[16]
let a1_headroom_10u_v = headroom[16]
let vout_10n_v = v(vout)[4]
let vout_10u_v = v(vout)[16]
print a1out_10u_v a1_headroom_10u_v vout_10n_v vout_10u_v
.endc
.end
