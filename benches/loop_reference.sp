Twilog reference loop testbench
.include benches/blocks.inc
.include benches/nodeset_blocks.inc
.param ac_reference=1

* input at 10 uA, then at 10 nA
.param level=10u
iinput 0 sum dc {level}


.control
* at each trim code, start at 10 uA from its own guess, then step the input to 10 nA by alter
* Without a reset the 10 nA operating point starts from the one at 10 uA.
foreach code 0 -4 3
  alterparam level = 10u
  alterparam trim_in = $code
  reset
  save v(vlog) v(vlog_core)
  foreach level 10u 10n
    alter iinput dc = $level
    ac dec 40 1k 100meg
    let loop_gain = -v(vlog)/v(vlog_core)
    let gain_re = real(loop_gain)
    let gain_im = imag(loop_gain)
    wrdata loop_reference_{$level}_{$code}.txt gain_re gain_im
    destroy
  end
end
.endc
.end
