* Twilog blocks wired as at the top level, with each loop's break point left open
.param trim_in=0
.param p_up1='trim_in >= 1' p_up2='trim_in >= 2' p_up3='trim_in >= 3'
.param p_dn1='trim_in <= -1' p_dn2='trim_in <= -2' p_dn3='trim_in <= -3' p_dn4='trim_in <= -4'

* supply
vsupply vdda 0 {vdd}

* trim thermometer at vdda levels, as the level shifters give it
vup1 u1 0 {vdd*p_up1}
vup2 u2 0 {vdd*p_up2}
vup3 u3 0 {vdd*p_up3}
vup1b u1b 0 {vdd*(1 - p_up1)}
vup2b u2b 0 {vdd*(1 - p_up2)}
vup3b u3b 0 {vdd*(1 - p_up3)}
vdn1 d1 0 {vdd*p_dn1}
vdn2 d2 0 {vdd*p_dn2}
vdn3 d3 0 {vdd*p_dn3}
vdn4 d4 0 {vdd*p_dn4}
vdn1b d1b 0 {vdd*(1 - p_dn1)}
vdn2b d2b 0 {vdd*(1 - p_dn2)}
vdn3b d3b 0 {vdd*(1 - p_dn3)}
vdn4b d4b 0 {vdd*(1 - p_dn4)}

* blocks
xbias u1 u2 u3 u1b u2b u3b d1 d2 d3 d4 d1b d2b d3b d4b ref idac iauxp iauxn ib1 ib2 ib3 vcm vdda 0 bias
xcore sum sense vcm vlog_core ref ib1 iauxp iauxn vdda 0 logcore
xref ref vcm vlog ib2 vdda 0 refleg
xbuf vlog fb fbsense vcm vout vtest 0 vdda ib3 vdda 0 outbuf

* loads
csource sum 0 5p
cadc vout 0 10p
cref vcm 0 10p

* test DAC at vdda levels, its output to sum through an ammeter
.param dac_test=0 dac_range=0 code_in=0
.param p_lo='dac_test*(1 - dac_range)' p_hi='dac_test*dac_range'
.param p_b4='dac_test*floor(code_in/16)' p_b3='dac_test*(floor(code_in/8) - 2*floor(code_in/16))'
.param p_b2='dac_test*(floor(code_in/4) - 2*floor(code_in/8))' p_b1='dac_test*(floor(code_in/2) - 2*floor(code_in/4))'
.param p_b0='dac_test*(code_in - 2*floor(code_in/2))'
vtst tst 0 {vdd*dac_test}
vtstb tstb 0 {vdd*(1 - dac_test)}
vlo lo 0 {vdd*p_lo}
vlob lob 0 {vdd*(1 - p_lo)}
vhi hi 0 {vdd*p_hi}
vhib hib 0 {vdd*(1 - p_hi)}
vb0 b0 0 {vdd*p_b0}
vb1 b1 0 {vdd*p_b1}
vb2 b2 0 {vdd*p_b2}
vb3 b3 0 {vdd*p_b3}
vb4 b4 0 {vdd*p_b4}
vb0b b0b 0 {vdd*(1 - p_b0)}
vb1b b1b 0 {vdd*(1 - p_b1)}
vb2b b2b 0 {vdd*(1 - p_b2)}
vb3b b3b 0 {vdd*(1 - p_b3)}
vb4b b4b 0 {vdd*(1 - p_b4)}
xdac idac dacout b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b lo lob hi hib tst tstb vdda 0 testdac
vdacmeter dacout sum 0
