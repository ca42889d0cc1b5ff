Twilog test DAC testbench
.include benches/blocks.inc

* test mode on, every loop closed, the ammeter reads the DAC into sum
.param dac_test=1
vclose_log sense sum 0
vclose_ref vlog_core vlog 0
vclose_buf fbsense fb 0

.nodeset v(sum)=1.4 v(vcm)=1.4 v(vlog)=1.4 v(ref)=1.4 v(vout)=1.4

.control
shell rm -f dac.txt
set appendwrite
save i(vdacmeter)
foreach range 0 1
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    alterparam dac_range = $range
    alterparam code_in = $code
    reset
    op
    let range_index = $range
    let code_index = $code
    let current = i(vdacmeter)
    wrdata dac.txt range_index code_index current
    destroy
  end
end
.endc
.end
