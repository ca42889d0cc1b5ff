Twilog test-mode testbench
.include benches/dut.inc

* supplies ramp from zero with test mode on
vsupply vdda 0 pwl(0 0 10u {vdd})
vlogic vddd 0 pwl(0 0 10u {vddd})

* codes 31, 10, 3, 1 on the 320 nA range, then on the 10 nA range, at trim -4, 000 and +3
* After 100 us at code 31, each trim block lasts 700 us: 50 us for each high-range code, then 40, 60, 150
* and 350 us. The DAC reference needs about 40 us to charge its unit gates after power-up.
vwave_test w_test 0 1
vwave_range w_range 0 pwl(0 1 300u 1 300.001u 0 800u 0 800.001u 1 1000u 1 1000.001u 0 1500u 0 1500.001u 1
+ 1700u 1 1700.001u 0)
vwave_code w_code 0 pwl(0 31 150u 31 150.001u 10 200u 10 200.001u 3 250u 3 250.001u 1 300u 1 300.001u 31
+ 340u 31 340.001u 10 400u 10 400.001u 3 550u 3 550.001u 1
+ 800u 1 800.001u 31 850u 31 850.001u 10 900u 10 900.001u 3 950u 3 950.001u 1 1000u 1 1000.001u 31
+ 1040u 31 1040.001u 10 1100u 10 1100.001u 3 1250u 3 1250.001u 1
+ 1500u 1 1500.001u 31 1550u 31 1550.001u 10 1600u 10 1600.001u 3 1650u 3 1650.001u 1 1700u 1 1700.001u 31
+ 1740u 31 1740.001u 10 1800u 10 1800.001u 3 1950u 3 1950.001u 1)
vwave_trim w_trim 0 pwl(0 -4 800u -4 800.001u 0 1500u 0 1500.001u 3)
vwave_flat w_flat 0 0
vwave_strim w_strim 0 0
.include benches/pin_drive.inc

* the sensor pin is open on the prober
iinput 0 iin dc 0

.control
save v(vtest) v(vcm)
tran 1u 2200u uic
wrdata selftest.txt v(vtest)
wrdata selftest_vcm.txt v(vcm)
.endc
.end
