* Two-stage Miller op-amp

.subckt opamp inp inn out ib vdda vss

* bias mirror, 1 uA a finger at IB = 5 uA
* gm/ID 10, L 1u: gm/gds near 800, Vdsat 0.16 V
xmb ib ib vdda vdda sg13_hv_pmos w=10u l=1u ng=5
* tail 8 uA
xm5 tail ib vdda vdda sg13_hv_pmos w=16u l=1u ng=8
* second-stage load 30 uA
xm7 out ib vdda vdda sg13_hv_pmos w=60u l=1u ng=30

* input pair, bulk at the tail for headroom at 1.8 V input
* gm/ID 18, L 1u: gm near 72 uS at 4 uA
xm1 x inp tail tail sg13_hv_pmos w=60u l=1u ng=6
xm2 d inn tail tail sg13_hv_pmos w=60u l=1u ng=6

* mirror load, gm/ID 12, L 2u for gain
xm3 d d vss vss sg13_hv_nmos w=10u l=2u ng=2
xm4 x d vss vss sg13_hv_nmos w=10u l=2u ng=2

* second stage, gm/ID 18, L 1u: gm near 0.5 mS puts the output pole above 5 MHz with 12 pF
xm6 out x vss vss sg13_hv_nmos w=120u l=1u ng=12

* compensation, 5 pF and about 3.9 kOhm for a left-half-plane zero
xrz x comp vss rppd w=1u l=15u b=0
xcc comp out cap_cmim w=57.7u l=57.7u

.ends opamp
