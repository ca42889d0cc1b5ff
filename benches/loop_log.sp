Twilog log loop testbench
.include benches/blocks.inc

* 10 uA, the loop's worst point, through the 5 pF source
iinput 0 sum dc 10u

* break at A1's inverting input, close the other loops
vprobe sense sum dc 0 ac 1
vclose_ref vlog_core vlog 0
vclose_buf fbsense fb 0

.nodeset v(sum)=1.4 v(vcm)=1.4 v(vlog)=1.35 v(ref)=1.4 v(vout)=1.15

.control
save v(sum) v(sense)
foreach code -4 0 3
  alterparam trim_in = $code
  reset
  ac dec 40 1k 100meg
  let loop_gain = -v(sum)/v(sense)
  let gain_re = real(loop_gain)
  let gain_im = imag(loop_gain)
  wrdata loop_log_{$code}.txt gain_re gain_im
  destroy
end
.endc
.end
