* PTAT bias core

.subckt bias up1 up2 up3 up1b up2b up3b dn1 dn2 dn3 dn4 dn1b dn2b dn3b dn4b iref idac iauxp iauxn ib1 ib2 ib3 vcm vcmsense vdda vss

* core PMOS mirror, diodes on the Q2 branch
* gm/ID 10, L 4u for matching and output resistance
xpm1 pm1 pg vdda vdda sg13_hv_pmos w=10u l=4u
xpm2 pg pg vdda vdda sg13_hv_pmos w=10u l=4u
* gm/ID 15, L 1u, low Vsg leaves pcg near 1.0 V at 3.0 V, 0 C
xpc1 na pcg pm1 vdda sg13_hv_pmos w=8u l=1u
xpc2 pcg pcg pg vdda sg13_hv_pmos w=8u l=1u

* NMOS cascodes
* xn1 is diode-connected and matched to xn2, so Q2's collector sits at Q1's Vbe and no Vce exceeds Vbe.
* gm/ID 15, L 2u
xn1 na na q1c vss sg13_hv_nmos w=5u l=2u
xn2 pcg na q2c vss sg13_hv_nmos w=5u l=2u

* Q1 the middle two of a 3x6 array, Q2 the sixteen around them
* Each instance draws its own area factor, so two against sixteen hold Iref's spread to 3.6 %, against 5.1 % for one against eight.
* Self-heating is off in every npn of this block because it stalls the supply ramp at zero current, and each device dissipates under 1 uW.
xq1a q1c q1c vss vss npn13G2 Nx=1 selft=0
xq1b q1c q1c vss vss npn13G2 Nx=1 selft=0
xq2a q2c q1c q2e vss npn13G2 Nx=1 selft=0
xq2b q2c q1c q2e vss npn13G2 Nx=1 selft=0
xq2c q2c q1c q2e vss npn13G2 Nx=1 selft=0
xq2d q2c q1c q2e vss npn13G2 Nx=1 selft=0
xq2e q2c q1c q2e vss npn13G2 Nx=1 selft=0
xq2f q2c q1c q2e vss npn13G2 Nx=1 selft=0
xq2g q2c q1c q2e vss npn13G2 Nx=1 selft=0
xq2h q2c q1c q2e vss npn13G2 Nx=1 selft=0
xq2i q2c q1c q2e vss npn13G2 Nx=1 selft=0
xq2j q2c q1c q2e vss npn13G2 Nx=1 selft=0
xq2k q2c q1c q2e vss npn13G2 Nx=1 selft=0
xq2l q2c q1c q2e vss npn13G2 Nx=1 selft=0
xq2m q2c q1c q2e vss npn13G2 Nx=1 selft=0
xq2n q2c q1c q2e vss npn13G2 Nx=1 selft=0
xq2o q2c q1c q2e vss npn13G2 Nx=1 selft=0
xq2p q2c q1c q2e vss npn13G2 Nx=1 selft=0

* PTAT resistor, about 55 kOhm at trim 000
* Each segment moves Iref by a factor of 1.155, so that codes -4 and +3 reach 0.56 and 1.54 of nominal
* and the step at 70 C stays near 17.5 mV. A closed switch grounds its tap, so only the lowest closed tap
* carries current and one switch is in series at every code but -4, where none is.
* Every piece is drawn as 1u rppd segments in series, each segment shorter by its extra pair of heads, so that
* each piece keeps its resistance (the kit's model at 27 C: 137.86u in one against 4 x 34.265u agree within 0.02 %).
xrba q2e rb1 vss rppd w=1u l=34.265u b=0
xrbb rb1 rb2 vss rppd w=1u l=34.265u b=0
xrbc rb2 rb3 vss rppd w=1u l=34.265u b=0
xrbd rb3 ru3 vss rppd w=1u l=34.265u b=0
xru3a ru3 ru31 vss rppd w=1u l=10.475u b=0
xru3b ru31 ru2 vss rppd w=1u l=10.475u b=0
xru2a ru2 ru21 vss rppd w=1u l=12.145u b=0
xru2b ru21 ru1 vss rppd w=1u l=12.145u b=0
xru1a ru1 ru11 vss rppd w=1u l=14.065u b=0
xru1b ru11 rd0 vss rppd w=1u l=14.065u b=0
xrd1a rd0 rd11 vss rppd w=1u l=16.29u b=0
xrd1b rd11 rd1 vss rppd w=1u l=16.29u b=0
xrd2a rd1 rd21 vss rppd w=1u l=18.855u b=0
xrd2b rd21 rd2 vss rppd w=1u l=18.855u b=0
xrd3a rd2 rd31 vss rppd w=1u l=21.82u b=0
xrd3b rd31 rd3 vss rppd w=1u l=21.82u b=0
xrd4a rd3 rd41 vss rppd w=1u l=25.515u b=0
xrd4b rd41 vss vss rppd w=1u l=25.515u b=0

* trim switches, about 140 Ohm at Vgs = vdda
xsu3 ru3 up3 vss vss sg13_hv_nmos w=10u l=0.45u
xsu2 ru2 up2 vss vss sg13_hv_nmos w=10u l=0.45u
xsu1 ru1 up1 vss vss sg13_hv_nmos w=10u l=0.45u
xsd0 rd0 dn1b vss vss sg13_hv_nmos w=10u l=0.45u
xsd1 rd1 dn2b vss vss sg13_hv_nmos w=10u l=0.45u
xsd2 rd2 dn3b vss vss sg13_hv_nmos w=10u l=0.45u
xsd3 rd3 dn4b vss vss sg13_hv_nmos w=10u l=0.45u

* start-up
* The pull-up chain passes about 0.1 uA, which xsdet (a 1 uA copy) sinks once the core runs.
* The chain has about 10 us of distributed RC, so xskick lifts start along with the supply ramp.
* Each 50u device is drawn as two 25u halves in series, so that no part of a channel lies over 20 um from a well tie (LU.a).
xsp1a vdda vss sp1h vdda sg13_hv_pmos w=0.3u l=25u
xsp1b sp1h vss sp1 vdda sg13_hv_pmos w=0.3u l=25u
xsp2a sp1 vss sp2h vdda sg13_hv_pmos w=0.3u l=25u
xsp2b sp2h vss sp2 vdda sg13_hv_pmos w=0.3u l=25u
xsp3a sp2 vss sp3h vdda sg13_hv_pmos w=0.3u l=25u
xsp3b sp3h vss sp3 vdda sg13_hv_pmos w=0.3u l=25u
xsp4a sp3 vss sp4h vdda sg13_hv_pmos w=0.3u l=25u
xsp4b sp4h vss sp4 vdda sg13_hv_pmos w=0.3u l=25u
xsp5a sp4 vss sp5h vdda sg13_hv_pmos w=0.3u l=25u
xsp5b sp5h vss sp5 vdda sg13_hv_pmos w=0.3u l=25u
xsp6a sp5 vss sp6h vdda sg13_hv_pmos w=0.3u l=25u
xsp6b sp6h vss start vdda sg13_hv_pmos w=0.3u l=25u
xsdet start nmg vss vss sg13_hv_nmos w=6u l=8u
* pull the PMOS cascode gates low while start is high
xsinj pcg start vss vss sg13_hv_nmos w=1u l=2u
* top plate on start, bottom plate on the driven vdda
xskick start vdda cap_cmim w=7u l=7u

* NMOS mirror reference, 1 uA
xpmn pmn pg vdda vdda sg13_hv_pmos w=10u l=4u
xpcn ncg pcg pmn vdda sg13_hv_pmos w=8u l=1u
* gm/ID 15, L 1u cascode and gm/ID 10, L 8u mirror for matching to iref
xncr ncg ncg nmg vss sg13_hv_nmos w=2u l=1u
xnmr nmg nmg vss vss sg13_hv_nmos w=6u l=8u

* iref, idac and iauxp sources
* idac feeds the test DAC's NMOS reference mirror, so it is sourced like iref.
xpmr pmr pg vdda vdda sg13_hv_pmos w=10u l=4u
xpcr iref pcg pmr vdda sg13_hv_pmos w=8u l=1u
xpma pma pg vdda vdda sg13_hv_pmos w=10u l=4u
xpca iauxp pcg pma vdda sg13_hv_pmos w=8u l=1u
xpmd pmd pg vdda vdda sg13_hv_pmos w=10u l=4u
xpcd idac pcg pmd vdda sg13_hv_pmos w=8u l=1u


* iauxn sink, no cascode so that it works down to 0.3 V
xnma iauxn nmg vss vss sg13_hv_nmos w=6u l=8u

* op-amp bias sinks, 5 uA each
xnm1 nm1 nmg vss vss sg13_hv_nmos w=30u l=8u ng=5
xnc1 ib1 ncg nm1 vss sg13_hv_nmos w=10u l=1u ng=5
xnm2 nm2 nmg vss vss sg13_hv_nmos w=30u l=8u ng=5
xnc2 ib2 ncg nm2 vss sg13_hv_nmos w=10u l=1u ng=5
xnm3 nm3 nmg vss vss sg13_hv_nmos w=30u l=8u ng=5
xnc3 ib3 ncg nm3 vss sg13_hv_nmos w=10u l=1u ng=5
xnm4 nm4 nmg vss vss sg13_hv_nmos w=30u l=8u ng=5
xnc4 ib4 ncg nm4 vss sg13_hv_nmos w=10u l=1u ng=5

* vcm_raw, two Vbe
* 4 uA puts vcm near 1.40 V at 27 C
* four unit devices spread through the PMOS mirror row
xpmva pmv pg vdda vdda sg13_hv_pmos w=10u l=4u
xpmvb pmv pg vdda vdda sg13_hv_pmos w=10u l=4u
xpmvc pmv pg vdda vdda sg13_hv_pmos w=10u l=4u
xpmvd pmv pg vdda vdda sg13_hv_pmos w=10u l=4u
xpcv vcm_raw pcg pmv vdda sg13_hv_pmos w=32u l=1u ng=4
xqv2 vcm_raw vcm_raw qvm vss npn13G2 Nx=1 selft=0
xqv1 qvm qvm vss vss npn13G2 Nx=1 selft=0

* vcm buffer
* Its inverting input is the port vcmsense, joined to vcm at the top level for the loop testbench.
xa4 vcm_raw vcmsense vcm ib4 vdda vss opamp

.ends bias
