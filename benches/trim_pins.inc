* Static trim pins through 1 kOhm, two's complement
.param trim_in=0
.param trim_bits='trim_in < 0 ? trim_in + 8 : trim_in'

vpin_t2 s_t2 0 {vddd*floor(trim_bits/4)}
vpin_t1 s_t1 0 {vddd*(floor(trim_bits/2) - 2*floor(trim_bits/4))}
vpin_t0 s_t0 0 {vddd*(trim_bits - 2*floor(trim_bits/2))}

rpin_t2 s_t2 trim2 1k
rpin_t1 s_t1 trim1 1k
rpin_t0 s_t0 trim0 1k
