Twilog trim testbench
.include benches/dut.inc
.include benches/supplies.inc
.include benches/pins.inc
.include benches/nodeset.inc

* 1 uA forced into iin with test mode off, as on the prober
iinput 0 iin dc 1u


.control
shell rm -f trim.txt
set appendwrite
save v(vout) v(vcm)
foreach code -4 -3 -2 -1 0 1 2 3
  alterparam trim_in = $code
  reset
  op
  let trim_code = $code
  let offset = v(vout) - v(vcm)
  wrdata trim.txt trim_code offset
  destroy
end
.endc
.end
