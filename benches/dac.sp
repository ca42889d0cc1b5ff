Twilog test DAC testbench
.include benches/blocks.inc
.include benches/nodeset_blocks.inc

* 10 nA keeps the log loop in its range at code 0, and the ammeter reads the DAC alone
iinput 0 sum dc 10n

* each range from test mode off through its 32 codes, every loop closed
.control
save i(vdacmeter)
foreach range 0 1
  alterparam dac_range = $range
  reset
  tran 0.1u 430u
  let current = i(vdacmeter)
  wrdata dac_{$range}.txt current
  destroy
end
.endc
.end
