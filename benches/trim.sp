Twilog trim testbench
.include benches/dut.inc
.include benches/supplies.inc
.include benches/nodeset.inc

* 1 uA forced into iin with test mode off, as on the prober; the guesses are picked by level and trim_in
.param level=1u trim_in=-4
iinput 0 iin dc {level}

* trim codes -4 to +3: -4 from the operating point until 20 us, then 15 us each
vwave_test w_test 0 0
vwave_range w_range 0 0
vwave_code w_code 0 0
vwave_trim w_trim 0 pwl(0 -4 20u -4 20.001u -3 35u -3 35.001u -2 50u -2 50.001u -1 65u -1 65.001u 0
+ 80u 0 80.001u 1 95u 1 95.001u 2 110u 2 110.001u 3)
vwave_flat w_flat 0 0
vwave_strim w_strim 0 0
.include benches/pin_drive.inc

.control
* The supplies are static, so ngspice's own charge tolerance and a current tolerance of 1 pA serve here; the
* sign-off's tighter ones are there for the supply ramps, and with them a run took about three times as long
* while no level moved by 0.01 uV.
option chgtol=1e-14 abstol=1e-12
save v(vout) v(vcm)
tran 0.5u 125u
let offset = v(vout) - v(vcm)
wrdata trim.txt offset
.endc
.end
