Twilog log loop testbench above the range
.include benches/blocks.inc
.include benches/nodeset_blocks.inc
.param ac_log=1

* input from 10 uA up to 100 uA through the 5 pF source
iinput 0 sum dc 10u


.control
* Step the input up by alter, so each operating point starts near the one before.
* The overload integrator needs more Newton iterations than the default 100 to settle its gate.
option itl1=500
save v(sum) v(sense)
foreach level 10u 20u 50u 100u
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
