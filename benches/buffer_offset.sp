Twilog output buffer offset testbench

vsupply vdda 0 {vdd}

* vlog held at vcm, so vout - vcm is four times the buffer's input offset
vref vcm 0 1.4
xbuf vcm fb fb vcm vout vtest 0 vdda 0 vdda 0 0 0 0 0 vdda vdda vdda vdda vdda ib vdda 0 outbuf
ibias ib 0 5u
cadc vout 0 10p

.control
save vout vcm fb
op
let offset_out_mv = (v(vout) - v(vcm))*1e3
let offset_in_mv = offset_out_mv/4
print offset_out_mv offset_in_mv
.endc
.end
