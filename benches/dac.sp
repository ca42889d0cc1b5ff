Twilog test DAC testbench
* The DAC's current is read from its own supply pins. The top level is repeated here, with the DAC's vdda
* and vss brought out as two more pins (dac_vdda, dac_vss), and tests/test_dac_bench.py holds the copy to
* twilog.spice. Each pin is fed through a zero-volt source from the supplies that feed every other block, so
* the DAC sees the same vdda and vss, and no source stands in a path between two blocks. The DAC's units always
* conduct, to sum or to the dump on vss, so I(vdda) - I(vss) is the output into sum less the reference input
* from bias, which holds still while the code walks, and every step of that difference is a step of the output.

* whole circuit, the DAC's supply pins apart
.subckt twilog_dac_pins vdda vss vddd iin vout vtest vcm test range code4 code3 code2 code1 code0 trim2 trim1 trim0
+ flat strim4 strim3 strim2 strim1 strim0 dac_vdda dac_vss

* control logic on vddd
xctrl test range code0 code1 code2 code3 code4 trim0 trim1 trim2 flat strim0 strim1 strim2 strim3 strim4
+ ten low high bit0 bit1 bit2 bit3 bit4 up1 up2 up3 dn1 dn2 dn3 dn4 fen sl0 sl1 sl2 sl3 sl4 vddd vss ctrl

* level shifters to vdda, forced safe while vddd is absent
xls ten low high bit0 bit1 bit2 bit3 bit4 up1 up2 up3 dn1 dn2 dn3 dn4 fen sl0 sl1 sl2 sl3 sl4
+ tst lo hi b0 b1 b2 b3 b4 u1 u2 u3 d1 d2 d3 d4 fl st0 st1 st2 st3 st4
+ tstb lob hib b0b b1b b2b b3b b4b u1b u2b u3b d1b d2b d3b d4b flb st0b st1b st2b st3b st4b
+ vddd vdda vss lvlshift

* bias core, references and vcm buffer
xbias u1 u2 u3 u1b u2b u3b d1 d2 d3 d4 d1b d2b d3b d4b
+ ref idac iauxp iauxn ib1 ib2 ib3 vcm vcm vdda vss bias

* signal path, sum is the input pin
xcore iin iin vcm vlog ref ib1 iauxp iauxn u1 u2 u3 d1b d2b d3b d4b vdda vss logcore
xref ref vcm vlog ib2 vdda vss refleg
xbuf vlog fb fb vcm vout vtest tst tstb fl flb st0 st1 st2 st3 st4 st0b st1b st2b st3b st4b ib3 vdda vss outbuf

* test current DAC into sum
xdac idac iin b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b lo lob hi hib tst tstb dac_vdda dac_vss testdac

* wire loads between blocks
xcw1 iin vss cparasitic c=40f
xcw2 vlog vss cparasitic c=20f
xcw3 vcm vss cparasitic c=60f
xcw4 ref vss cparasitic c=20f
.ends twilog_dac_pins

xdut vdda 0 vddd iin vout vtest vcm test range code4 code3 code2 code1 code0 trim2 trim1 trim0
+ flat strim4 strim3 strim2 strim1 strim0 dac_vdda dac_vss twilog_dac_pins
vdac_vdda vdda dac_vdda 0
vdac_vss dac_vss 0 0

* sensor source capacitance, ADC input, vcm reference load, prober
csource iin 0 5p
cadc vout 0 10p
cref vcm 0 10p
ctester vtest 0 20p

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
* A relative tolerance of 1e-3 holds each code's current to 10 pA, a thousandth of the 10 nA LSB, with half
* the time points of the sign-off's 1e-4, so that the 24 samples fit the CI time. The sign-off's tight charge
* and current tolerances are there for the supply ramps; with the supplies static, ngspice's own chgtol and an
* abstol of 1 pA (a tenth of that 10 pA) serve, with about 40 % fewer time points, most of them at the
* logic's edges. The save follows reset, which drops it.
foreach range 0 1
  alterparam dac_range = $range
  reset
  option reltol=1e-3 chgtol=1e-14 abstol=1e-12
  save vdac_vdda#branch vdac_vss#branch v(w_code)
  tran 0.5u 430u
  let current = vdac_vdda#branch - vdac_vss#branch
  wrdata dac_{$range}.txt current v(w_code)
  destroy
end
.endc
.end
