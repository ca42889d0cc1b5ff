* Twilog output buffer
.subckt outbuf vlog fb fbsense vcm vout vtest test testb flat flatb st0 st1 st2 st3 st4 st0b st1b st2b st3b st4b
+ ib vdda vss

* buffer A3, gain 1 + Rf/Rg = 4 in the plain mode
* The inverting input is the port fbsense, joined to the tap port fb at the top level for the loop testbench.
xa3 vlog fbsense vout ib vdda vss opamp

* Rf of three units and Rg of one, identical 50 kOhm rppd
* Each unit is drawn as two halves in the order F F G F F G F F, so that Rf and Rg share a centroid.
* A half is drawn as four 24 um legs. Their six extra contact heads are the same in every half, so the
* ratio does not see them.
xrf1a vout f1a vss rppd w=1u l=96u
xrf1b f1a f1 vss rppd w=1u l=96u
xrf2a f1 f2a vss rppd w=1u l=96u
xrf2b f2a f2 vss rppd w=1u l=96u
xrf3a f2 f3a vss rppd w=1u l=96u
xrf3b f3a fbp vss rppd w=1u l=96u
xrga fbp ga vss rppd w=1u l=96u
xrgb ga vcm vss rppd w=1u l=96u
* end dummies
xdr1 vss vss vss rppd w=1u l=96u
xdr2 vss vss vss rppd w=1u l=96u

* tap select
* Both gates carry only A3's input current, so their on-resistance never enters either gain.
xmtap_pn fbp flatb fb vss sg13_hv_nmos w=2u l=0.45u
xmtap_pp fbp flat fb vdda sg13_hv_pmos w=4u l=0.4u
xmtap_fn fbf flat fb vss sg13_hv_nmos w=2u l=0.45u
xmtap_fp fbf flatb fb vdda sg13_hv_pmos w=4u l=0.4u

* flat network, gain 1 + Rf'/Rg' = 3.909 at 27 C, strim 0
* Rf' is built of units Q, each an rhigh and an rppd in series with 72 % of it rhigh, and Rg' is rsil to vcm.
* The lengths were fitted to simulations of the kit's resistors at 0, 27 and 70 C, not to tc1. Q is 10.47k,
* 10.02k, 9.36k and Rg' 50.6k, 55.2k, 62.6k, so the ratio follows G(T) - 1 within 0.05 % of the gain.
* Every rhigh and rppd is 5 um wide because rhigh's mismatch (5 %um) dominates: its 2080 um2 in Rf' at
* strim 0 hold the gain's mismatch near 0.06 % (one sigma, 0.18 % at three).

* top switch, off in the plain mode
* 60u/120u: 42 Ohm at tt and 92 Ohm worst (ss, vout at 2 V), 0.06 % of Rf'
xmtop_n vout flat ftop vss sg13_hv_nmos w=60u l=0.45u ng=6
xmtop_p vout flatb ftop vdda sg13_hv_pmos w=120u l=0.4u ng=12

* phase lead across Rf'
* The trim gates and the resistors load the lower end of Rf', which cost 24 deg of margin at the fast corner
* and strim -16. 1 pF from ftop to the tap restores the feedback at high frequency, and its bottom plate is on
* the driven ftop.
xclead fbf ftop cap_cmim w=25.8u l=25.8u

* Rf' base, 11 Q and a shortened one (22/26 of Q), so that Rf' is 16 Q at strim 0
xhb1 ftop hb1 vss rhigh w=5u l=26u
xpb1 hb1 pb1 vss rppd w=5u l=53.75u
xhb2 pb1 hb2 vss rhigh w=5u l=26u
xpb2 hb2 pb2 vss rppd w=5u l=53.75u
xhb3 pb2 hb3 vss rhigh w=5u l=26u
xpb3 hb3 pb3 vss rppd w=5u l=53.75u
xhb4 pb3 hb4 vss rhigh w=5u l=26u
xpb4 hb4 pb4 vss rppd w=5u l=53.75u
xhb5 pb4 hb5 vss rhigh w=5u l=26u
xpb5 hb5 pb5 vss rppd w=5u l=53.75u
xhb6 pb5 hb6 vss rhigh w=5u l=26u
xpb6 hb6 pb6 vss rppd w=5u l=53.75u
xhb7 pb6 hb7 vss rhigh w=5u l=26u
xpb7 hb7 pb7 vss rppd w=5u l=53.75u
xhb8 pb7 hb8 vss rhigh w=5u l=26u
xpb8 hb8 pb8 vss rppd w=5u l=53.75u
xhb9 pb8 hb9 vss rhigh w=5u l=26u
xpb9 hb9 pb9 vss rppd w=5u l=53.75u
xhb10 pb9 hb10 vss rhigh w=5u l=26u
xpb10 hb10 pb10 vss rppd w=5u l=53.75u
xhb11 pb10 hb11 vss rhigh w=5u l=26u
xpb11 hb11 pb11 vss rppd w=5u l=53.75u
xhb12 pb11 hb12 vss rhigh w=5u l=22u
xpb12 hb12 t4 vss rppd w=5u l=45.48u

* slope trim
* The trim unit Qt is Q lengthened by 27/26, and bit k adds 2^k Qt/4 when it is in, so a step is 1.6 % of
* the ratio at strim 0 and strim -16 and +15 reach -25.9 % and +24.1 %. Every bit is made of whole Qt
* units, so no code moves Rf''s mix. Bits 0 to 3 are in when set, bit 4 when clear (u = strim + 16).
* A bypass gate shorts a segment that is out. The gates sit on the low end of Rf', within 0.6 V of vcm,
* where both halves conduct. Each is 40u/80u, 63 Ohm at tt, 100 Ohm at ss and 140 Ohm at ss with its node
* at 2 V. At strim 0 four are closed, so they and the top switch add 0.2 % to Rf' at tt, which Rg' takes up.
* They drift about +0.35 %/K, which moves the gain by about 0.03 % from 0 C to 70 C, well inside the 1 %
* flatness budget.

* bit 4, 4 Qt, in when st4 is low
xh41 t4 h41 vss rhigh w=5u l=27u
xp41 h41 p41 vss rppd w=5u l=55.82u
xh42 p41 h42 vss rhigh w=5u l=27u
xp42 h42 p42 vss rppd w=5u l=55.82u
xh43 p42 h43 vss rhigh w=5u l=27u
xp43 h43 p43 vss rppd w=5u l=55.82u
xh44 p43 h44 vss rhigh w=5u l=27u
xp44 h44 t3 vss rppd w=5u l=55.82u
xms4n t4 st4 t3 vss sg13_hv_nmos w=40u l=0.45u ng=4
xms4p t4 st4b t3 vdda sg13_hv_pmos w=80u l=0.4u ng=8

* bit 3, 2 Qt, in when st3 is high
xh31 t3 h31 vss rhigh w=5u l=27u
xp31 h31 p31 vss rppd w=5u l=55.82u
xh32 p31 h32 vss rhigh w=5u l=27u
xp32 h32 t2 vss rppd w=5u l=55.82u
xms3n t3 st3b t2 vss sg13_hv_nmos w=40u l=0.45u ng=4
xms3p t3 st3 t2 vdda sg13_hv_pmos w=80u l=0.4u ng=8

* bit 2, 1 Qt
xh21 t2 h21 vss rhigh w=5u l=27u
xp21 h21 t1 vss rppd w=5u l=55.82u
xms2n t2 st2b t1 vss sg13_hv_nmos w=40u l=0.45u ng=4
xms2p t2 st2 t1 vdda sg13_hv_pmos w=80u l=0.4u ng=8

* bit 1, 2 Qt in parallel
xh11 t1 h11 vss rhigh w=5u l=27u
xp11 h11 t0 vss rppd w=5u l=55.82u
xh12 t1 h12 vss rhigh w=5u l=27u
xp12 h12 t0 vss rppd w=5u l=55.82u
xms1n t1 st1b t0 vss sg13_hv_nmos w=40u l=0.45u ng=4
xms1p t1 st1 t0 vdda sg13_hv_pmos w=80u l=0.4u ng=8

* bit 0, 4 Qt in parallel
xh01 t0 h01 vss rhigh w=5u l=27u
xp01 h01 fbf vss rppd w=5u l=55.82u
xh02 t0 h02 vss rhigh w=5u l=27u
xp02 h02 fbf vss rppd w=5u l=55.82u
xh03 t0 h03 vss rhigh w=5u l=27u
xp03 h03 fbf vss rppd w=5u l=55.82u
xh04 t0 h04 vss rhigh w=5u l=27u
xp04 h04 fbf vss rppd w=5u l=55.82u
xms0n t0 st0b fbf vss sg13_hv_nmos w=40u l=0.45u ng=4
xms0p t0 st0 fbf vdda sg13_hv_pmos w=80u l=0.4u ng=8

* Rg', eight rsil groups of ten straight 100.38 um legs
* The kit's rsil PCell draws no bends, so each leg is listed with its two contact heads, which add 1.15 %
* to Rg' (the slope trim takes it up). 1 um wide keeps the 8030 squares to 8000 um2, whose mismatch
* (1.4 %um) is 0.02 %.
xg1a fbf g1a vss rsil w=1u l=100.38u
xg1b g1a g1b vss rsil w=1u l=100.38u
xg1c g1b g1c vss rsil w=1u l=100.38u
xg1d g1c g1d vss rsil w=1u l=100.38u
xg1e g1d g1e vss rsil w=1u l=100.38u
xg1f g1e g1f vss rsil w=1u l=100.38u
xg1g g1f g1g vss rsil w=1u l=100.38u
xg1h g1g g1h vss rsil w=1u l=100.38u
xg1i g1h g1i vss rsil w=1u l=100.38u
xg1j g1i g1 vss rsil w=1u l=100.38u
xg2a g1 g2a vss rsil w=1u l=100.38u
xg2b g2a g2b vss rsil w=1u l=100.38u
xg2c g2b g2c vss rsil w=1u l=100.38u
xg2d g2c g2d vss rsil w=1u l=100.38u
xg2e g2d g2e vss rsil w=1u l=100.38u
xg2f g2e g2f vss rsil w=1u l=100.38u
xg2g g2f g2g vss rsil w=1u l=100.38u
xg2h g2g g2h vss rsil w=1u l=100.38u
xg2i g2h g2i vss rsil w=1u l=100.38u
xg2j g2i g2 vss rsil w=1u l=100.38u
xg3a g2 g3a vss rsil w=1u l=100.38u
xg3b g3a g3b vss rsil w=1u l=100.38u
xg3c g3b g3c vss rsil w=1u l=100.38u
xg3d g3c g3d vss rsil w=1u l=100.38u
xg3e g3d g3e vss rsil w=1u l=100.38u
xg3f g3e g3f vss rsil w=1u l=100.38u
xg3g g3f g3g vss rsil w=1u l=100.38u
xg3h g3g g3h vss rsil w=1u l=100.38u
xg3i g3h g3i vss rsil w=1u l=100.38u
xg3j g3i g3 vss rsil w=1u l=100.38u
xg4a g3 g4a vss rsil w=1u l=100.38u
xg4b g4a g4b vss rsil w=1u l=100.38u
xg4c g4b g4c vss rsil w=1u l=100.38u
xg4d g4c g4d vss rsil w=1u l=100.38u
xg4e g4d g4e vss rsil w=1u l=100.38u
xg4f g4e g4f vss rsil w=1u l=100.38u
xg4g g4f g4g vss rsil w=1u l=100.38u
xg4h g4g g4h vss rsil w=1u l=100.38u
xg4i g4h g4i vss rsil w=1u l=100.38u
xg4j g4i g4 vss rsil w=1u l=100.38u
xg5a g4 g5a vss rsil w=1u l=100.38u
xg5b g5a g5b vss rsil w=1u l=100.38u
xg5c g5b g5c vss rsil w=1u l=100.38u
xg5d g5c g5d vss rsil w=1u l=100.38u
xg5e g5d g5e vss rsil w=1u l=100.38u
xg5f g5e g5f vss rsil w=1u l=100.38u
xg5g g5f g5g vss rsil w=1u l=100.38u
xg5h g5g g5h vss rsil w=1u l=100.38u
xg5i g5h g5i vss rsil w=1u l=100.38u
xg5j g5i g5 vss rsil w=1u l=100.38u
xg6a g5 g6a vss rsil w=1u l=100.38u
xg6b g6a g6b vss rsil w=1u l=100.38u
xg6c g6b g6c vss rsil w=1u l=100.38u
xg6d g6c g6d vss rsil w=1u l=100.38u
xg6e g6d g6e vss rsil w=1u l=100.38u
xg6f g6e g6f vss rsil w=1u l=100.38u
xg6g g6f g6g vss rsil w=1u l=100.38u
xg6h g6g g6h vss rsil w=1u l=100.38u
xg6i g6h g6i vss rsil w=1u l=100.38u
xg6j g6i g6 vss rsil w=1u l=100.38u
xg7a g6 g7a vss rsil w=1u l=100.38u
xg7b g7a g7b vss rsil w=1u l=100.38u
xg7c g7b g7c vss rsil w=1u l=100.38u
xg7d g7c g7d vss rsil w=1u l=100.38u
xg7e g7d g7e vss rsil w=1u l=100.38u
xg7f g7e g7f vss rsil w=1u l=100.38u
xg7g g7f g7g vss rsil w=1u l=100.38u
xg7h g7g g7h vss rsil w=1u l=100.38u
xg7i g7h g7i vss rsil w=1u l=100.38u
xg7j g7i g7 vss rsil w=1u l=100.38u
xg8a g7 g8a vss rsil w=1u l=100.38u
xg8b g8a g8b vss rsil w=1u l=100.38u
xg8c g8b g8c vss rsil w=1u l=100.38u
xg8d g8c g8d vss rsil w=1u l=100.38u
xg8e g8d g8e vss rsil w=1u l=100.38u
xg8f g8e g8f vss rsil w=1u l=100.38u
xg8g g8f g8g vss rsil w=1u l=100.38u
xg8h g8g g8h vss rsil w=1u l=100.38u
xg8i g8h g8i vss rsil w=1u l=100.38u
xg8j g8i vcm vss rsil w=1u l=100.38u

* test pin gate
xmtn vout test vtest vss sg13_hv_nmos w=4u l=0.45u
xmtp vout testb vtest vdda sg13_hv_pmos w=8u l=0.4u

.ends outbuf
