* Twilog blocks wired as at the top level, with a probe source at each loop's break point
.param trim_in=0 flat_in=0 strim_in=0

* input level in amperes, which picks the operating-point guess; a testbench sets its own
.param level=1u

* supply
vsupply vdda 0 {vdd}

* trim thermometer at vdda levels, as the level shifters give it, decoded from the code on vtrim
vtrim trim_code 0 {trim_in}
bup1 u1 0 v='vdd*u(v(trim_code) - 0.5)'
bup2 u2 0 v='vdd*u(v(trim_code) - 1.5)'
bup3 u3 0 v='vdd*u(v(trim_code) - 2.5)'
bdn1 d1 0 v='vdd*u(-0.5 - v(trim_code))'
bdn2 d2 0 v='vdd*u(-1.5 - v(trim_code))'
bdn3 d3 0 v='vdd*u(-2.5 - v(trim_code))'
bdn4 d4 0 v='vdd*u(-3.5 - v(trim_code))'
bup1b u1b 0 v='vdd - v(u1)'
bup2b u2b 0 v='vdd - v(u2)'
bup3b u3b 0 v='vdd - v(u3)'
bdn1b d1b 0 v='vdd - v(d1)'
bdn2b d2b 0 v='vdd - v(d2)'
bdn3b d3b 0 v='vdd - v(d3)'
bdn4b d4b 0 v='vdd - v(d4)'

.include benches/strim.inc

* blocks
xbias u1 u2 u3 u1b u2b u3b d1 d2 d3 d4 d1b d2b d3b d4b ref idac iauxp iauxn ib1 ib2 ib3 vcm vcmsense vdda 0 bias
xcore sum sense vcm vlog_core ref ib1 iauxp iauxn u1 u2 u3 d1b d2b d3b d4b vdda 0 logcore
xref ref vcm vlog ib2 vdda 0 refleg
xbuf vlog fb fbsense vcm vout vtest 0 vdda flat flatb st0 st1 st2 st3 st4 st0b st1b st2b st3b st4b ib3 vdda 0 outbuf

* loop break points, each a probe source that its loop testbench drives
.param ac_log=0 ac_reference=0 ac_buffer=0 ac_vcm=0
vprobe_log sense sum dc 0 ac {ac_log}
vprobe_reference vlog_core vlog dc 0 ac {ac_reference}
vprobe_buffer fbsense fb dc 0 ac {ac_buffer}
vprobe_vcm vcmsense vcm dc 0 ac {ac_vcm}

* loads
csource sum 0 5p
cadc vout 0 10p
cref vcm 0 10p

* test DAC at vdda levels, test mode off for DC and AC analyses
* In a transient, test mode turns on at 20 us in the range dac_range, code 0 holds until 120 us for the
* reference to settle, and the bits then count through all 32 codes, 10 us a code with 100 ns edges.
.param dac_range=0
vdac_test dac_test 0 dc 0 pwl(0 0 20u 0 20.1u 1)
vdac_range dac_range 0 dc 0 pwl(0 0 20u 0 20.1u {dac_range})
vdac_b0 dac_b0 0 dc 0 pulse(0 1 120u 100n 100n 9.9u 20u)
vdac_b1 dac_b1 0 dc 0 pulse(0 1 130u 100n 100n 19.9u 40u)
vdac_b2 dac_b2 0 dc 0 pulse(0 1 150u 100n 100n 39.9u 80u)
vdac_b3 dac_b3 0 dc 0 pulse(0 1 190u 100n 100n 79.9u 160u)
vdac_b4 dac_b4 0 dc 0 pulse(0 1 270u 100n 100n 159.9u 320u)
btst s_tst 0 v='vdd*v(dac_test)'
btstb s_tstb 0 v='vdd*(1 - v(dac_test))'
blo s_lo 0 v='vdd*v(dac_test)*(1 - v(dac_range))'
blob s_lob 0 v='vdd*(1 - v(dac_test)*(1 - v(dac_range)))'
bhi s_hi 0 v='vdd*v(dac_test)*v(dac_range)'
bhib s_hib 0 v='vdd*(1 - v(dac_test)*v(dac_range))'
bb4 s_b4 0 v='vdd*v(dac_test)*v(dac_b4)'
bb3 s_b3 0 v='vdd*v(dac_test)*v(dac_b3)'
bb2 s_b2 0 v='vdd*v(dac_test)*v(dac_b2)'
bb1 s_b1 0 v='vdd*v(dac_test)*v(dac_b1)'
bb0 s_b0 0 v='vdd*v(dac_test)*v(dac_b0)'
bb4b s_b4b 0 v='vdd - v(s_b4)'
bb3b s_b3b 0 v='vdd - v(s_b3)'
bb2b s_b2b 0 v='vdd - v(s_b2)'
bb1b s_b1b 0 v='vdd - v(s_b1)'
bb0b s_b0b 0 v='vdd - v(s_b0)'

* drive each pin through 1 kOhm into 1 pF, so that its edges take about 1 ns
rdrv_tst s_tst tst 1k
rdrv_tstb s_tstb tstb 1k
rdrv_lo s_lo lo 1k
rdrv_lob s_lob lob 1k
rdrv_hi s_hi hi 1k
rdrv_hib s_hib hib 1k
rdrv_b4 s_b4 b4 1k
rdrv_b3 s_b3 b3 1k
rdrv_b2 s_b2 b2 1k
rdrv_b1 s_b1 b1 1k
rdrv_b0 s_b0 b0 1k
rdrv_b4b s_b4b b4b 1k
rdrv_b3b s_b3b b3b 1k
rdrv_b2b s_b2b b2b 1k
rdrv_b1b s_b1b b1b 1k
rdrv_b0b s_b0b b0b 1k
cdrv_tst tst 0 1p
cdrv_tstb tstb 0 1p
cdrv_lo lo 0 1p
cdrv_lob lob 0 1p
cdrv_hi hi 0 1p
cdrv_hib hib 0 1p
cdrv_b4 b4 0 1p
cdrv_b3 b3 0 1p
cdrv_b2 b2 0 1p
cdrv_b1 b1 0 1p
cdrv_b0 b0 0 1p
cdrv_b4b b4b 0 1p
cdrv_b3b b3b 0 1p
cdrv_b2b b2b 0 1p
cdrv_b1b b1b 0 1p
cdrv_b0b b0b 0 1p

xdac idac dacout b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b lo lob hi hib tst tstb vdda 0 testdac
vdacmeter dacout sum 0
