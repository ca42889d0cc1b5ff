* thermometer of the signed trim code, set by the parameter code
vu1 up1 0 {code >= 1 ? vdd : 0}
vu2 up2 0 {code >= 2 ? vdd : 0}
vu3 up3 0 {code >= 3 ? vdd : 0}
vu1b up1b 0 {code >= 1 ? 0 : vdd}
vu2b up2b 0 {code >= 2 ? 0 : vdd}
vu3b up3b 0 {code >= 3 ? 0 : vdd}
vd1 dn1 0 {code <= -1 ? vdd : 0}
vd2 dn2 0 {code <= -2 ? vdd : 0}
vd3 dn3 0 {code <= -3 ? vdd : 0}
vd4 dn4 0 {code <= -4 ? vdd : 0}
vd1b dn1b 0 {code <= -1 ? 0 : vdd}
vd2b dn2b 0 {code <= -2 ? 0 : vdd}
vd3b dn3b 0 {code <= -3 ? 0 : vdd}
vd4b dn4b 0 {code <= -4 ? 0 : vdd}
