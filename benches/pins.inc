* Static mode pins through 1 kOhm
.param test_in=0 range_in=0 code_in=0

vpin_test s_test 0 {vddd*test_in}
vpin_range s_range 0 {vddd*range_in}
vpin_c4 s_c4 0 {vddd*floor(code_in/16)}
vpin_c3 s_c3 0 {vddd*(floor(code_in/8) - 2*floor(code_in/16))}
vpin_c2 s_c2 0 {vddd*(floor(code_in/4) - 2*floor(code_in/8))}
vpin_c1 s_c1 0 {vddd*(floor(code_in/2) - 2*floor(code_in/4))}
vpin_c0 s_c0 0 {vddd*(code_in - 2*floor(code_in/2))}

rpin_test s_test test 1k
rpin_range s_range range 1k
rpin_c4 s_c4 code4 1k
rpin_c3 s_c3 code3 1k
rpin_c2 s_c2 code2 1k
rpin_c1 s_c1 code1 1k
rpin_c0 s_c0 code0 1k
