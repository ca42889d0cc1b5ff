* Twilog with its loads
.include twilog.spice

* device under test
xdut vdda 0 vddd iin vout vtest vcm test range code4 code3 code2 code1 code0 trim2 trim1 trim0
+ flat strim4 strim3 strim2 strim1 strim0 twilog

* sensor source capacitance, ADC input, vcm reference load, prober
csource iin 0 5p
cadc vout 0 10p
cref vcm 0 10p
ctester vtest 0 20p
