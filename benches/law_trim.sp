Twilog log law testbench at trim codes -4, 000 and +3
.include benches/blocks.inc
.include benches/nodeset_blocks.inc

* input current 10^v(decade) x 10 nA, from 1 nA to 10 uA
vdecade decade 0 0
binput 0 sum i='1e-8*pow(10, v(decade))'


.control
* Set the trim on the harness's ideal thermometer, because the DC point through the logic failed at code -4.
* The trim is set by parameter, so that the operating point at 1 uA starts from the guess for its code.
foreach code -4 0 3
  alterparam trim_in = $code
  reset
  option itl1=500
  save v(decade) v(vout) v(vcm)

* sweep up and down from 1 uA, where the operating-point guess was taken
  dc vdecade 2 3 0.25
  let current = 1e-8*10^v(decade)
  wrdata law_up_{$code}.txt current v(vout) v(vcm)
  destroy
  dc vdecade 2 -1 -0.25
  let current = 1e-8*10^v(decade)
  wrdata law_down_{$code}.txt current v(vout) v(vcm)
  destroy
  echo trim code $code swept
end
.endc
.end
