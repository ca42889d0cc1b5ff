* Logic pins from numeric waveforms w_test, w_range, w_code, w_trim, w_flat and w_strim
* Each pin is driven through 1 kOhm into 1 pF, so its edges take about 1 ns.

* decode
bpin_test s_test 0 v='vddd*u(v(w_test) - 0.5)'
bpin_range s_range 0 v='vddd*u(v(w_range) - 0.5)'
bpin_c4 s_c4 0 v='vddd*(floor(v(w_code)/16 + 0.01) - 2*floor(v(w_code)/32 + 0.01))'
bpin_c3 s_c3 0 v='vddd*(floor(v(w_code)/8 + 0.01) - 2*floor(v(w_code)/16 + 0.01))'
bpin_c2 s_c2 0 v='vddd*(floor(v(w_code)/4 + 0.01) - 2*floor(v(w_code)/8 + 0.01))'
bpin_c1 s_c1 0 v='vddd*(floor(v(w_code)/2 + 0.01) - 2*floor(v(w_code)/4 + 0.01))'
bpin_c0 s_c0 0 v='vddd*(floor(v(w_code) + 0.01) - 2*floor(v(w_code)/2 + 0.01))'
bpin_t2 s_t2 0 v='vddd*u(-0.5 - v(w_trim))'
bpin_t1 s_t1 0 v='vddd*(floor((v(w_trim) + 8*u(-0.5 - v(w_trim)))/2 + 0.01) - 2*floor((v(w_trim) + 8*u(-0.5 - v(w_trim)))/4 + 0.01))'
bpin_t0 s_t0 0 v='vddd*(floor(v(w_trim) + 8*u(-0.5 - v(w_trim)) + 0.01) - 2*floor((v(w_trim) + 8*u(-0.5 - v(w_trim)))/2 + 0.01))'
bpin_flat s_flat 0 v='vddd*u(v(w_flat) - 0.5)'
bpin_s4 s_s4 0 v='vddd*u(-0.5 - v(w_strim))'
bpin_s3 s_s3 0 v='vddd*(floor((v(w_strim) + 32*u(-0.5 - v(w_strim)))/8 + 0.01) - 2*floor((v(w_strim) + 32*u(-0.5 - v(w_strim)))/16 + 0.01))'
bpin_s2 s_s2 0 v='vddd*(floor((v(w_strim) + 32*u(-0.5 - v(w_strim)))/4 + 0.01) - 2*floor((v(w_strim) + 32*u(-0.5 - v(w_strim)))/8 + 0.01))'
bpin_s1 s_s1 0 v='vddd*(floor((v(w_strim) + 32*u(-0.5 - v(w_strim)))/2 + 0.01) - 2*floor((v(w_strim) + 32*u(-0.5 - v(w_strim)))/4 + 0.01))'
bpin_s0 s_s0 0 v='vddd*(floor((v(w_strim) + 32*u(-0.5 - v(w_strim))) + 0.01) - 2*floor((v(w_strim) + 32*u(-0.5 - v(w_strim)))/2 + 0.01))'

* source impedance and pin load
rpin_test s_test test 1k
rpin_range s_range range 1k
rpin_c4 s_c4 code4 1k
rpin_c3 s_c3 code3 1k
rpin_c2 s_c2 code2 1k
rpin_c1 s_c1 code1 1k
rpin_c0 s_c0 code0 1k
rpin_t2 s_t2 trim2 1k
rpin_t1 s_t1 trim1 1k
rpin_t0 s_t0 trim0 1k
rpin_flat s_flat flat 1k
rpin_s4 s_s4 strim4 1k
rpin_s3 s_s3 strim3 1k
rpin_s2 s_s2 strim2 1k
rpin_s1 s_s1 strim1 1k
rpin_s0 s_s0 strim0 1k
cpin_test test 0 1p
cpin_range range 0 1p
cpin_c4 code4 0 1p
cpin_c3 code3 0 1p
cpin_c2 code2 0 1p
cpin_c1 code1 0 1p
cpin_c0 code0 0 1p
cpin_t2 trim2 0 1p
cpin_t1 trim1 0 1p
cpin_t0 trim0 0 1p
cpin_flat flat 0 1p
cpin_s4 strim4 0 1p
cpin_s3 strim3 0 1p
cpin_s2 strim2 0 1p
cpin_s1 strim1 0 1p
cpin_s0 strim0 0 1p
