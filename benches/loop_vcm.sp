Twilog vcm buffer loop testbench
.include benches/blocks.inc
.include benches/nodeset_blocks.inc
.param ac_vcm=1

* 10 uA draws the most base current from vcm
.param level=10u
iinput 0 sum dc {level}


.control
save v(vcm) v(vcmsense)
foreach code -4 0 3
  alterparam trim_in = $code
  reset
  ac dec 40 1k 100meg
  let loop_gain = -v(vcm)/v(vcmsense)
  let gain_re = real(loop_gain)
  let gain_im = imag(loop_gain)
  wrdata loop_vcm_{$code}.txt gain_re gain_im
  destroy
end
.endc
.end
