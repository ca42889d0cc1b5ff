Twilog whole-chain transient testbench
.include benches/dut.inc

* supplies ramp from zero, normal mode, trim 000
vsupply vdda 0 pwl(0 0 10u {vdd})
vlogic vddd 0 pwl(0 0 10u {vddd})
vwave_test w_test 0 0
vwave_range w_range 0 0
vwave_code w_code 0 0
vwave_trim w_trim 0 0
vwave_flat w_flat 0 0
vwave_strim w_strim 0 0
.include benches/pin_drive.inc

* seven levels from 10 nA to 10 uA with 1 us edges, each held until it has settled
* The first level also covers power-up, where the output must come down from the clamp at 10 nA.
iinput 0 iin pwl(0 10n 700u 10n 701u 31.6n 850u 31.6n 851u 100n 910u 100n 911u 316n
+ 950u 316n 951u 1u 970u 1u 971u 3.16u 990u 3.16u 991u 10u)

.control
save v(vout) v(vcm)
tran 1u 1010u uic
wrdata chain.txt v(vout)
wrdata chain_vcm.txt v(vcm)
.endc
.end
