Twilog overload sink step testbench
.include benches/dut.inc
.include benches/supplies.inc
.include benches/pins.inc
.include benches/trim_pins.inc
.include benches/flat_pins.inc
.include benches/nodeset.inc

* input from 1 uA up to the level by 20 us, then a 10 % step at 80 us with a 100 ns edge
* The operating point is taken at 1 uA, where the guess holds, and the sink settles on the ramp.
.param level=50u ratio=1.1
iinput 0 iin pwl(0 1u 10u 1u 20u {level} 80u {level} 80.1u {level*ratio})

.control
save v(xdut.xcore.sinkgate) v(xdut.xcore.a1out) v(xdut.vlog)

* middle of the overload, stepping up
alterparam level = 50u
alterparam ratio = 1.1
reset
tran 0.05u 140u
wrdata sink_step_50u.txt v(xdut.xcore.sinkgate) v(xdut.xcore.a1out) v(xdut.vlog)
destroy

* top of the overload, stepping down
alterparam level = 100u
alterparam ratio = 0.9
reset
tran 0.05u 140u
wrdata sink_step_100u.txt v(xdut.xcore.sinkgate) v(xdut.xcore.a1out) v(xdut.vlog)
.endc
.end
