Twilog test DAC testbench
.include benches/dut.inc
.include benches/supplies.inc
.include benches/nodeset.inc

* pins through the logic and the level shifters, trim 000, in the range dac_range
* Test mode turns on at 20 us, code 0 holds until 120 us for the DAC reference to settle, and the code
* then visits the other 31 values in Gray-code order, 10 us each, so that one bit switches at each step.
.param dac_range=0
vwave_test w_test 0 pwl(0 0 20u 0 20.001u 1)
vwave_range w_range 0 {dac_range}
vwave_trim w_trim 0 0
vwave_flat w_flat 0 0
vwave_strim w_strim 0 0
.param trim_in=0
vwave_code w_code 0 pwl(0 0 120u 0 120.001u 1 130u 1 130.001u 3 140u 3 140.001u 2 150u 2 150.001u 6 160u 6
+ 160.001u 7 170u 7 170.001u 5 180u 5 180.001u 4 190u 4 190.001u 12 200u 12 200.001u 13 210u 13 210.001u 15
+ 220u 15 220.001u 14 230u 14 230.001u 10 240u 10 240.001u 11 250u 11 250.001u 9 260u 9 260.001u 8 270u 8
+ 270.001u 24 280u 24 280.001u 25 290u 25 290.001u 27 300u 27 300.001u 26 310u 26 310.001u 30 320u 30
+ 320.001u 31 330u 31 330.001u 29 340u 29 340.001u 28 350u 28 350.001u 20 360u 20 360.001u 21 370u 21
+ 370.001u 23 380u 23 380.001u 22 390u 22 390.001u 18 400u 18 400.001u 19 410u 19 410.001u 17 420u 17
+ 420.001u 16)
.include benches/pin_drive.inc

* 10 nA keeps the log loop in its range at code 0
.param level=10n
iinput 0 iin dc {level}

.control
* each range from test mode off through its 32 codes
* The T-switch's output device is the DAC's only path into sum, so its channel current is the DAC's
* output alone. Its drain junction adds under 1 pA. The save follows reset, which drops it.
* A relative tolerance of 1e-3 holds each code's current to 10 pA, a thousandth of the 10 nA LSB, with half
* the time points of the sign-off's 1e-4, so that the 24 samples fit the CI time. The sign-off's tight charge
* and current tolerances are there for the supply ramps; with the supplies static, ngspice's own chgtol and an
* abstol of 1 pA (a tenth of that 10 pA) serve, with about 40 % fewer time points, most of them at the
* logic's edges.
foreach range 0 1
  alterparam dac_range = $range
  reset
  option reltol=1e-3 chgtol=1e-14 abstol=1e-12
  save @n.xdut.xdac.xt2.nsg13_hv_pmos[ids] v(w_code)
  tran 0.5u 430u
  let current = @n.xdut.xdac.xt2.nsg13_hv_pmos[ids]
  wrdata dac_{$range}.txt current v(w_code)
  destroy
end
.endc
.end
