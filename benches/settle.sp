Twilog power-up and settled states at each trim code and input level
.include benches/dut.inc

* supplies ramp from zero, normal mode
vsupply vdda 0 pwl(0 0 10u {vdd})
vlogic vddd 0 pwl(0 0 10u {vddd})
vwave_test w_test 0 0
vwave_range w_range 0 0
vwave_code w_code 0 0
vwave_flat w_flat 0 0
vwave_strim w_strim 0 0

* trim codes 000, -4 and +3 at 1 uA, then +3, 000 and -4 at 10 uA
* tools/nodeset.py takes a guess from the last point before each change of w_trim or w_decade, so every
* change starts on the 5 us output grid. No state is held at 10 nA, because at fast even the converged
* 10 nA solution, given as a guess, stops Newton's method and every stepping method there.
vwave_trim w_trim 0 pwl(0 0 120u 0 120.001u -4 160u -4 160.001u 3 240u 3 240.001u 0 270u 0 270.001u -4)
vwave_decade w_decade 0 pwl(0 0 200u 0 201u 1)
.include benches/pin_drive.inc

* input current 10^v(w_decade) x 1 uA
binput 0 iin i='1e-6*pow(10, v(w_decade))'

.control
* write every net on the 5 us grid only, to keep the record small
option interp
tran 5u 300u 0 0.1u uic
set filetype=ascii
write settle.raw
.endc
.end
