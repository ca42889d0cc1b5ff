Twilog reference loop testbench
.include benches/blocks.inc
.include benches/nodeset_blocks.inc
.param ac_reference=1

* input at 10 nA or 10 uA
.param input_current=10n
iinput 0 sum dc {input_current}


.control
save v(vlog) v(vlog_core)
foreach level 10n 10u
  foreach code -4 0 3
    alterparam input_current = $level
    alterparam trim_in = $code
    reset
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
