Twilog log loop testbench above the range
.include benches/blocks.inc
.include benches/nodeset_overload.inc
.param ac_log=1

* input from 20 uA up to 100 uA through the 5 pF source
iinput 0 sum dc 20u


.control
* Every level starts from the 50 uA guess. 10 uA is left to loop_log, because from this guess it needed the
* transient fallback.
save v(sum) v(sense)
foreach level 20u 50u 100u
  alter iinput dc = $level
  ac dec 40 1k 100meg
  let loop_gain = -v(sum)/v(sense)
  let gain_re = real(loop_gain)
  let gain_im = imag(loop_gain)
  wrdata loop_overload_{$level}.txt gain_re gain_im
  destroy
end
.endc
.end
