Twilog log loop testbench
.include benches/blocks.inc
.include benches/nodeset_blocks.inc
.param ac_log=1

* 10 uA, the loop's worst point, through the 5 pF source
.param level=10u
iinput 0 sum dc {level}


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
