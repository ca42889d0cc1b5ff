* Twilog top level
.subckt twilog vdda vss vddd iin vout vtest vcm test range code4 code3 code2 code1 code0 trim2 trim1 trim0
+ flat strim4 strim3 strim2 strim1 strim0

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
xdac idac iin b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b lo lob hi hib tst tstb vdda vss testdac

* wire loads between blocks
xcw1 iin vss cparasitic c=40f
xcw2 vlog vss cparasitic c=20f
xcw3 vcm vss cparasitic c=60f
xcw4 ref vss cparasitic c=20f
.ends twilog
