Twilog reference loop testbench
.include benches/blocks.inc
.include benches/nodeset_blocks.inc
.param ac_reference=1

* input at 10 uA, then at 10 nA
.param level=10u
iinput 0 sum dc {level}


.control
* step the input and the trim by parameter, so that each operating point starts from its own guess
foreach level 10u 10n
  foreach code 0 -4 3
    alterparam level = $level
    alterparam trim_in = $code
    reset
    save v(vlog) v(vlog_core)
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
