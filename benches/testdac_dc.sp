Test DAC, DC transfer of both ranges and leakage with test mode off

.include ../cells/testdac.spice

* supplies
Vsup vdda 0 {vdd}
Vdac vdac 0 {vdd}

* reference current from a PMOS mirror, as the bias block delivers it
Iset pset 0 1u
XMP1 pset pset vdda vdda sg13_hv_pmos w=2u l=10u
XMP2 irefm pset vdda vdda sg13_hv_pmos w=2u l=10u
Viref irefm iref 0

* sum held by the log loop
Vsum sum 0 1.4

* controls: code swept as a voltage, modes as 0 or 1
Vcode code 0 0
Vtest ctest 0 0
Vlow clow 0 0
Vhigh chigh 0 0
.param vlevel={vdd}
.func bitof(c, k) {floor((c + 0.5) / 2**k) - 2 * floor((c + 0.5) / 2**(k + 1))}
Bb0 b0 0 V = vlevel * bitof(V(code), 0) * V(ctest)
Bb1 b1 0 V = vlevel * bitof(V(code), 1) * V(ctest)
Bb2 b2 0 V = vlevel * bitof(V(code), 2) * V(ctest)
Bb3 b3 0 V = vlevel * bitof(V(code), 3) * V(ctest)
Bb4 b4 0 V = vlevel * bitof(V(code), 4) * V(ctest)
Bb0b b0b 0 V = vlevel - V(b0)
Bb1b b1b 0 V = vlevel - V(b1)
Bb2b b2b 0 V = vlevel - V(b2)
Bb3b b3b 0 V = vlevel - V(b3)
Bb4b b4b 0 V = vlevel - V(b4)
Btest test 0 V = vlevel * V(ctest)
Btestb testb 0 V = vlevel * (1 - V(ctest))
Blow low 0 V = vlevel * V(clow)
Blowb lowb 0 V = vlevel * (1 - V(clow))
Bhigh high 0 V = vlevel * V(chigh)
Bhighb highb 0 V = vlevel * (1 - V(chigh))

XDAC iref sum b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b low lowb high highb test testb vdac 0 testdac

.control
set noaskquit

* low range, all codes
alter vtest dc = 1
alter vlow dc = 1
dc vcode 0 31 1
let current = vsum#branch
let reference = viref#branch
let lsb = (current[31] - current[0]) / 31
let dnl = abs((current[1,31] - current[0,30]) / lsb - 1)
let dnl_low_lsb = vecmax(dnl)
let lsb_low_na = lsb * 1e9
let lsb_low_ratio = lsb / reference[0] * 100
let fs_low_na = current[31] * 1e9
let zero_low_pa = current[0] * 1e12
let iref_ua = reference[0] * 1e6
echo "iref_ua = $&iref_ua"
echo "dnl_low_lsb = $&dnl_low_lsb"
echo "lsb_low_na = $&lsb_low_na"
echo "lsb_low_ratio = $&lsb_low_ratio"
echo "fs_low_na = $&fs_low_na"
echo "zero_low_pa = $&zero_low_pa"

* high range, all codes
alter vlow dc = 0
alter vhigh dc = 1
dc vcode 0 31 1
let current = vsum#branch
let reference = viref#branch
let lsb = (current[31] - current[0]) / 31
let dnl = abs((current[1,31] - current[0,30]) / lsb - 1)
let dnl_high_lsb = vecmax(dnl)
let lsb_high_na = lsb * 1e9
let lsb_high_ratio = lsb / reference[0]
let fs_high_ua = current[31] * 1e6
echo "dnl_high_lsb = $&dnl_high_lsb"
echo "lsb_high_na = $&lsb_high_na"
echo "lsb_high_ratio = $&lsb_high_ratio"
echo "fs_high_ua = $&fs_high_ua"

* test mode off, sum across its range
alter vtest dc = 0
alter vhigh dc = 0
alter vcode dc = 31
dc vsum 1.2 1.6 0.2
let leak_pa = vecmax(abs(vsum#branch)) * 1e12
let idd_off_na = -vdac#branch[1] * 1e9
echo "leak_pa = $&leak_pa"
echo "idd_off_na = $&idd_off_na"
.endc

.end
