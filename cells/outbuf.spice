* Twilog output buffer
.subckt outbuf vlog fb fbsense vcm vout vtest test testb flat flatb st0 st1 st2 st3 st4 st0b st1b st2b st3b st4b
+ ib vdda vss

* buffer A3, gain 1 + Rf/Rg = 4
* The inverting input is the port fbsense, joined to the divider tap fb at the top level for the loop testbench.
xa3 vlog fbsense vout ib vdda vss opamp

* Rf of three units and Rg of one, identical 50 kOhm rppd
xrf1 vout f1 vss rppd w=1u l=192u
xrf2 f1 f2 vss rppd w=1u l=192u
xrf3 f2 fb vss rppd w=1u l=192u
xrg fb vcm vss rppd w=1u l=192u

* test pin gate
xmtn vout test vtest vss sg13_hv_nmos w=4u l=0.45u
xmtp vout testb vtest vdda sg13_hv_pmos w=8u l=0.4u

* wire loads
xcw1 vout vss cparasitic c=30f
xcw2 fb vss cparasitic c=10f
xcw3 vtest vss cparasitic c=50f
.ends outbuf
