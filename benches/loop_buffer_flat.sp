Twilog output buffer loop testbench, flat mode
.include benches/blocks.inc
.include benches/nodeset_blocks.inc
.param ac_buffer=1 flat_in=1

* 1 uA puts vout near vcm
.param level=1u
iinput 0 sum dc {level}

.control
save v(fb) v(fbsense)
foreach code -16 15
  alterparam strim_in = $code
  reset
  ac dec 40 1k 100meg
  let loop_gain = -v(fb)/v(fbsense)
  let gain_re = real(loop_gain)
  let gain_im = imag(loop_gain)
  wrdata loop_buffer_flat_{$code}.txt gain_re gain_im
  destroy
end
.endc
.end
