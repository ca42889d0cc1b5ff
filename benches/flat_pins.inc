* Static flat-mode pins through 1 kOhm, slope trim in two's complement
.param flat_in=0 strim_in=0
.param strim_bits='strim_in < 0 ? strim_in + 32 : strim_in'

vpin_flat s_flat 0 {vddd*flat_in}
vpin_s4 s_s4 0 {vddd*floor(strim_bits/16)}
vpin_s3 s_s3 0 {vddd*(floor(strim_bits/8) - 2*floor(strim_bits/16))}
vpin_s2 s_s2 0 {vddd*(floor(strim_bits/4) - 2*floor(strim_bits/8))}
vpin_s1 s_s1 0 {vddd*(floor(strim_bits/2) - 2*floor(strim_bits/4))}
vpin_s0 s_s0 0 {vddd*(strim_bits - 2*floor(strim_bits/2))}

rpin_flat s_flat flat 1k
rpin_s4 s_s4 strim4 1k
rpin_s3 s_s3 strim3 1k
rpin_s2 s_s2 strim2 1k
rpin_s1 s_s1 strim1 1k
rpin_s0 s_s0 strim0 1k
