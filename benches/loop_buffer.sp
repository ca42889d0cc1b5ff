Twilog output buffer loop testbench
.include benches/blocks.inc

* 1 uA puts vout near vcm
iinput 0 sum dc 1u

* break at A3's inverting input, close the other loops
vprobe fbsense fb dc 0 ac 1
vclose_log sense sum 0
vclose_ref vlog_core vlog 0

.nodeset v(sum)=1.4 v(vcm)=1.4 v(vlog)=1.4 v(ref)=1.4 v(vout)=1.4

.control
save v(fb) v(fbsense)
foreach code -4 0 3
  alterparam trim_in = $code
  reset
  ac dec 40 1k 100meg
  let loop_gain = -v(fb)/v(fbsense)
  let gain_re = real(loop_gain)
  let gain_im = imag(loop_gain)
  wrdata loop_buffer_{$code}.txt gain_re gain_im
  destroy
end
.endc
.end
