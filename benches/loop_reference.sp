Twilog reference loop testbench
.include benches/blocks.inc
.include benches/nodeset_blocks.inc
.param ac_reference=1

* input at 10 uA, then at 10 nA
iinput 0 sum dc 10u


.control
* step the trim and the input by alter, so each operating point starts from the one before
save v(vlog) v(vlog_core)
foreach level 10u 10n
  alter iinput dc = $level
  foreach code 0 -4 3
    alter vtrim dc = $code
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
