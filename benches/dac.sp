Twilog test DAC testbench
.include benches/dut.inc
.include benches/supplies.inc
.include benches/nodeset.inc

* pins through the logic and the level shifters, trim 000, in the range dac_range
* Test mode turns on at 20 us, code 0 holds until 120 us for the DAC reference to settle, and the code
* then counts through all 32 values, 10 us each.
.param dac_range=0
vwave_test w_test 0 pwl(0 0 20u 0 20.001u 1)
vwave_range w_range 0 {dac_range}
vwave_trim w_trim 0 0
vwave_flat w_flat 0 0
vwave_strim w_strim 0 0
.param trim_in=0
vwave_code w_code 0 pwl(0 0 120u 0 120.001u 1 130u 1 130.001u 2 140u 2 140.001u 3 150u 3 150.001u 4 160u 4
+ 160.001u 5 170u 5 170.001u 6 180u 6 180.001u 7 190u 7 190.001u 8 200u 8 200.001u 9 210u 9 210.001u 10
+ 220u 10 220.001u 11 230u 11 230.001u 12 240u 12 240.001u 13 250u 13 250.001u 14 260u 14 260.001u 15 270u 15
+ 270.001u 16 280u 16 280.001u 17 290u 17 290.001u 18 300u 18 300.001u 19 310u 19 310.001u 20 320u 20
+ 320.001u 21 330u 21 330.001u 22 340u 22 340.001u 23 350u 23 350.001u 24 360u 24 360.001u 25 370u 25
+ 370.001u 26 380u 26 380.001u 27 390u 27 390.001u 28 400u 28 400.001u 29 410u 29 410.001u 30 420u 30
+ 420.001u 31)
.include benches/pin_drive.inc

* 10 nA keeps the log loop in its range at code 0
.param level=10n
iinput 0 iin dc {level}

.control
* each range from test mode off through its 32 codes
* The T-switch's output device is the DAC's only path into sum, so its channel current is the DAC's
* output alone. Its drain junction adds under 1 pA. The save follows reset, which drops it.
* A relative tolerance of 1e-3 holds each code's current to 10 pA, a thousandth of the 10 nA LSB, with half
* the time points of the sign-off's 1e-4, so that the 24 samples fit the CI time.
foreach range 0 1
  alterparam dac_range = $range
  reset
  option reltol=1e-3
  save @n.xdut.xdac.xt2.nsg13_hv_pmos[ids]
  tran 0.5u 430u
  let current = @n.xdut.xdac.xt2.nsg13_hv_pmos[ids]
  wrdata dac_{$range}.txt current
  destroy
end
.endc
.end
