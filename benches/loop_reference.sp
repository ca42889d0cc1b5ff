Twilog reference loop testbench
.include benches/blocks.inc
.include benches/nodeset_blocks.inc
.param ac_reference=1

* input at 10 uA, then at 10 nA
.param level=10u
iinput 0 sum dc {level}


.control
* start at trim 000 and 10 uA from its own guess, then walk the trim code and the input by alter
* Each operating point then starts from its neighbour's. A reset at each code started the extracted leg's
* operating point from the guesses alone, which failed at slow at trim -4 and 10 uA.
alterparam level = 10u
alterparam trim_in = 0
reset
save v(vlog) v(vlog_core)
foreach code 0 -4 3
  alter vtrim dc = $code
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
