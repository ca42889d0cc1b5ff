* flat mode and slope trim at vdda levels, as the level shifters give them, from the parameters flat_in and strim_in
vflat flat_code 0 {flat_in}
vstrim strim_code 0 {strim_in}
bflat flat 0 v='vdd*u(v(flat_code) - 0.5)'
bflatb flatb 0 v='vdd - v(flat)'

* two's complement bits; bits 0 to 3 are those of strim + 16, and bit 4 is the sign
bst0 st0 0 v='vdd*(floor(v(strim_code) + 16.5) - 2*floor((v(strim_code) + 16.5)/2))'
bst1 st1 0 v='vdd*(floor((v(strim_code) + 16.5)/2) - 2*floor((v(strim_code) + 16.5)/4))'
bst2 st2 0 v='vdd*(floor((v(strim_code) + 16.5)/4) - 2*floor((v(strim_code) + 16.5)/8))'
bst3 st3 0 v='vdd*(floor((v(strim_code) + 16.5)/8) - 2*floor((v(strim_code) + 16.5)/16))'
bst4 st4 0 v='vdd*u(-0.5 - v(strim_code))'
bst0b st0b 0 v='vdd - v(st0)'
bst1b st1b 0 v='vdd - v(st1)'
bst2b st2b 0 v='vdd - v(st2)'
bst3b st3b 0 v='vdd - v(st3)'
bst4b st4b 0 v='vdd - v(st4)'
