Twilog output buffer flat gain testbench
.param flat_in=1 strim_in=0
.include benches/strim.inc

vsupply vdda 0 {vdd}

* vlog stepped about a fixed vcm
vref vcm 0 1.4
vin vlog vcm dc 0
xbuf vlog fb fb vcm vout vtest 0 vdda flat flatb st0 st1 st2 st3 st4 st0b st1b st2b st3b st4b ib vdda 0 outbuf
ibias ib 0 5u
cadc vout 0 10p

.control
save vout strim_code
foreach celsius 27 0 70
  option temp=$celsius
  dc vin -50m 50m 100m vstrim -16 15 1
  wrdata flat_gain_{$celsius}.txt v(vout) v(strim_code)
  destroy all
end
.endc
.end
