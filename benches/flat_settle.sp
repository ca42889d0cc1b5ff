Twilog flat-mode change testbench
.include benches/dut.inc
.include benches/supplies.inc
.include benches/nodeset.inc

* flat mode on at t_flat with strim -16, then strim +15 at t_strim, the largest step of the slope trim
* Each change takes 1 ns, as in the other testbenches: over 0.1 us the strim wave walked the pins through
* every code in between, and those edges took most of the run.
.param t_flat=20u t_strim=120u
vwave_test w_test 0 0
vwave_range w_range 0 0
vwave_code w_code 0 0
vwave_trim w_trim 0 0
vwave_flat w_flat 0 dc 0 pwl(0 0 {t_flat} 0 {t_flat + 1n} 1)
vwave_strim w_strim 0 dc -16 pwl(0 -16 {t_strim} -16 {t_strim + 1n} 15)
.include benches/pin_drive.inc

* input from the operating point at level, then final from 2 us; the guesses are picked by level and trim_in
.param level=10u final=10u trim_in=0
iinput 0 iin dc {level} pwl(0 {level} 1u {level} 2u {final})

.control
save v(vout) v(vcm)
tran 0.5u 220u
let difference = v(vout) - v(vcm)
wrdata flat_settle_10u.txt difference
destroy

* 10 nA, reached from the 1 uA operating point, with the mode changes 300 us later
alterparam level = 1u
alterparam final = 10n
alterparam t_flat = 320u
alterparam t_strim = 420u
reset
tran 0.5u 520u
let difference = v(vout) - v(vcm)
wrdata flat_settle_10n.txt difference
.endc
.end
