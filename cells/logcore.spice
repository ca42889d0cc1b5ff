* Twilog log core

.subckt logcore sum sense vcm vlog ref ib iauxp iauxn up1 up2 up3 dn1b dn2b dn3b dn4b vdda vss

* transdiodes, each side eight Nx=1 devices
* The kit draws one 10 % area factor for each instance whatever its Nx, so eight a side hold IS1/IS2 to 5 %.
* Self-heating is off because it stalls the operating point at zero current, and 7 uW at 10 uA heats Q1 by 0.02 K (0.05 mV).
xq1a sum vcm ve vss npn13G2 Nx=1 selft=0
xq1b sum vcm ve vss npn13G2 Nx=1 selft=0
xq1c sum vcm ve vss npn13G2 Nx=1 selft=0
xq1d sum vcm ve vss npn13G2 Nx=1 selft=0
xq1e sum vcm ve vss npn13G2 Nx=1 selft=0
xq1f sum vcm ve vss npn13G2 Nx=1 selft=0
xq1g sum vcm ve vss npn13G2 Nx=1 selft=0
xq1h sum vcm ve vss npn13G2 Nx=1 selft=0
xq2a ref vlog ve vss npn13G2 Nx=1 selft=0
xq2b ref vlog ve vss npn13G2 Nx=1 selft=0
xq2c ref vlog ve vss npn13G2 Nx=1 selft=0
xq2d ref vlog ve vss npn13G2 Nx=1 selft=0
xq2e ref vlog ve vss npn13G2 Nx=1 selft=0
xq2f ref vlog ve vss npn13G2 Nx=1 selft=0
xq2g ref vlog ve vss npn13G2 Nx=1 selft=0
xq2h ref vlog ve vss npn13G2 Nx=1 selft=0

* log amplifier A1
* Its inverting input is the port sense, joined to sum at the top level, so that a testbench can break the loop at a gate.
xa1 vcm sense a1out ib vdda vss opamp

* feedback capacitor, 12 pF in four plates with the bottom plate on a1out
xcf1 sum a1out cap_cmim w=44.7u l=44.7u
xcf2 sum a1out cap_cmim w=44.7u l=44.7u
xcf3 sum a1out cap_cmim w=44.7u l=44.7u
xcf4 sum a1out cap_cmim w=44.7u l=44.7u

* emitter resistor, 25 kOhm caps g near 1/RE at 10 uA
xre a1out ve vss rppd w=1u l=96u

* overload path, off while a1out stays above about 0.25 V
* Mov is 270 times Mg in W/L. By hand it carries about 0.2 uA at the lowest normal a1out and 100 uA near the rail.
* It is the fast path, so it takes every step first, and the sink below then takes the excess from it.
xmg iauxp iauxp vss vss sg13_hv_nmos w=1u l=4u
xmov ve iauxp a1out vss sg13_hv_nmos w=34u l=0.5u

* overload sink, a filtered copy of Mov's current from ve to ground
* Mov's own gm (930 uS at 100 uA) puts the loop zero above crossover. The sink is a current source at ve, so at
* crossover the loop sees RE and a Mov held below 1 uA. Cs keeps the sink loop's crossover a few times below the
* log loop's. 2.5 pF gave the log loop no margin at 100 uA, and 10 pF let the sink's gate overshoot 31 % at fast.
* The replica is Mov/34 on the same gate and source, and carries about a sixth of Mov's current at its larger Vds.
xmrep replica iauxp a1out vss sg13_hv_nmos w=1u l=0.5u
* 1:1 PMOS mirror at L 4u, in weak inversion at tens of nA
xmpd replica replica vdda vdda sg13_hv_pmos w=1u l=4u
xmpm sinkgate replica vdda vdda sg13_hv_pmos w=1u l=4u
* Msink is 1860 times the diode in W/L, and at 100 uA it carries about 130 times Mov (85 uA against 0.6 uA).
* At gm/ID near 8 its Vdsat is about 0.2 V, well under ve at 0.6 V.
xmkd sinkgate sinkgate vss vss sg13_hv_nmos w=0.5u l=30u
xmsink ve sinkgate vss vss sg13_hv_nmos w=31u l=1u
* Cs, 15 pF in three plates under the kit's largest MIM area
xcs1 sinkgate vss cap_cmim w=57.7u l=57.7u
xcs2 sinkgate vss cap_cmim w=57.7u l=57.7u
xcs3 sinkgate vss cap_cmim w=57.7u l=57.7u

* leaks, so that the copy has a DC path while it is off
* They hold replica at vdda and sinkgate at ground until the replica carries about 50 nA (Mov near 0.3 uA). Without
* them both nets float at femtoamperes below 10 uA, and the operating point at 10 uA failed from the 1 uA guess.
xmlp replica ib vdda vdda sg13_hv_pmos w=0.5u l=25u
xmln sinkgate iauxp vss vss sg13_hv_nmos w=0.5u l=40u

* sink release, limited to 9 uA
* When the input falls faster than Cs can discharge, the sink takes more than the input. Mrel drains Cs once A1
* lifts a1out, but at slow the excess saturates Q1 and drags vcm down with sum, so a1out never rises. Mtrip then
* drains Cs while sum sits a PMOS threshold below vcm. Both leave sum and a1out unloaded in normal operation.
* Unlimited, the release turned the sink fully off, and Q1's Vce reached 0.98 V at tt while A1 slewed back.
xmrel sinkgate a1out release vss sg13_hv_nmos w=10u l=1u
xmtrip sinkgate trip release vss sg13_hv_nmos w=10u l=1u
xmlim release iauxp vss vss sg13_hv_nmos w=4.5u l=2u
* saturation sense, in its own well on vcm so that the body does not raise its threshold
xmsat trip sum vcm vcm sg13_hv_pmos w=10u l=1u
xmtl trip iauxp vss vss sg13_hv_nmos w=0.5u l=20u

* fast overload path, a comparator on sum against vcm that sinks from ve
* A1 slews a1out at about Itail/Cc and the sink follows Cs, so a step of two decades in 1 us lifted sum
* 0.9 V above vcm before Mov took the current. This path takes the first microsecond. Its current leaves ve,
* not sum, so the law does not see it, and it is off (under 1 nA at fast) while sum sits at vcm.
* tail, 2*ib from twice xmb at the same gm/ID
xmft ftail ib vdda vdda sg13_hv_pmos w=20u l=1u ng=10
* 1:2 pair at L 1u, gm/ID about 12 and 15 at the trip
* Against a threshold of half the tail it would trip at n Vt ln 2 in weak inversion. In moderate inversion
* Mfast reaches 10 uA at 60 mV to 75 mV and 100 uA at 135 mV to 150 mV above vcm over the corners.
xmfa fgate vcm ftail ftail sg13_hv_pmos w=20u l=1u ng=4
xmfb vss sum ftail ftail sg13_hv_pmos w=40u l=1u ng=8
* threshold, 5*Iaux from five times xmg, half the tail
xmfth fgate iauxp vss vss sg13_hv_nmos w=5u l=4u
* 1:60 mirror at Mov's L, Mfast near gm/ID 14 at 100 uA and saturated down to ve at 0.5 V
* By hand, a 1:80 mirror puts the diode's pole near the path's own crossover (about 20 MHz with 17 pF on sum).
xmfd fgate fgate vss vss sg13_hv_nmos w=1u l=0.5u
xmfast ve fgate vss vss sg13_hv_nmos w=60u l=0.5u ng=6

* emitter clamp threshold, a replica of Q1 at Iaux, two Nx=1 devices for a quarter of Q1's area
* The replica's Vbe tracks Q1's over process and temperature. Its Vbe at Iaux is 0.15 V to 0.18 V
* above Q1's at 10 nA, so the sense side is shifted down by a PTAT drop to meet it (below).
xqra vcm vcm xclamp vss npn13G2 Nx=1 selft=0
xqrb vcm vcm xclamp vss npn13G2 Nx=1 selft=0
xmr iauxn iauxn xclamp xclamp sg13_hv_pmos w=50u l=1u ng=5

* sense level shift, ve less 2*Iaux through Rs
* Rs copies the bias core's trimmed PTAT resistor with the same switches, so the drop is a fixed multiple
* of the core's Vt ln 8 at every trim code, 0.32 V at 27 C and 0.37 V at 70 C. The clamp then trips about
* 0.14 V to 0.19 V of Q1's Vbe below 10 nA at every corner and trim code. A closed switch ties its tap to vs.
xrsb ve rs3 vss rppd w=0.5u l=199.16u b=0
xrsu3 rs3 rs2 vss rppd w=0.5u l=30.66u b=0
xrsu2 rs2 rs1 vss rppd w=0.5u l=35.48u b=0
xrsu1 rs1 rs0 vss rppd w=0.5u l=41.03u b=0
xrsd1 rs0 rsd1 vss rppd w=0.5u l=47.46u b=0
xrsd2 rsd1 rsd2 vss rppd w=0.5u l=54.87u b=0
xrsd3 rsd2 rsd3 vss rppd w=0.5u l=63.44u b=0
xrsd4 rsd3 vs vss rppd w=0.5u l=74.11u b=0
xssu3 rs3 up3 vs vss sg13_hv_nmos w=10u l=0.45u
xssu2 rs2 up2 vs vss sg13_hv_nmos w=10u l=0.45u
xssu1 rs1 up1 vs vss sg13_hv_nmos w=10u l=0.45u
xssd0 rs0 dn1b vs vss sg13_hv_nmos w=10u l=0.45u
xssd1 rsd1 dn2b vs vss sg13_hv_nmos w=10u l=0.45u
xssd2 rsd2 dn3b vs vss sg13_hv_nmos w=10u l=0.45u
xssd3 rsd3 dn4b vs vss sg13_hv_nmos w=10u l=0.45u
* Ms takes 2*Iaux from ve, which A1 supplies through RE, so the loop sees no new conductance.
xms vs iauxp vss vss sg13_hv_nmos w=2u l=4u

* emitter clamp, a comparator on the shifted ve
* Mc is a tenth of the replica, so it passes 0.1 uA when vs reaches xclamp and outruns the 0.1 uA
* sink Mi. Both stay in weak inversion, so below the threshold Mc's current falls e-fold every n kT/q.
xmc cmp iauxn vs vs sg13_hv_pmos w=5u l=1u
xmi cmp iauxp vss vss sg13_hv_nmos w=0.5u l=20u
* cmp has no capacitor of its own. A weak diode drains what Mc puts on it above the level at which Mo sinks
* all of A1's current (Mo is 4800 times it in W/L, so it takes under 10 nA there), so that the clamp lets go
* of A1's output within one swing of the loop. It is off while cmp sits near ground.
xmcd cmp cmp vss vss sg13_hv_nmos w=0.5u l=20u
* Miller capacitor across Mo, 0.2 pF
* While the hold lets go, Q1 is still off and the clamp's loop (ve, vs, Mc, cmp, Mo, a1out, RE) closes round
* A1's output alone. Without Cm it oscillated near 2 MHz at slow, and the fast path grew that into a swing
* from rail to rail. Cm splits the poles at cmp and a1out; half of it also settled the slow ramps tried.
xcm cmp a1out cap_cmim w=11.5u l=11.5u

* clamp output, sinks at a1out, not ve
* cmp can rise no higher than vs, about 0.7 V while clamped, so Mo is wide enough to sink all that A1 can
* source (45 uA) from there. A1's output then stays within Iref*RE of ve while clamped and has only about
* 0.15 V to the 10 nA operating point to travel on recovery.
xmo a1out cmp vss vss sg13_hv_nmos w=60u l=0.5u

* sum hold, on only while the clamp acts
* It charges sum to vcm at power-up, which 10 nA alone would take milliseconds to do, and feeds a
* reversed input from vcm. Off, it sits with sum and vcm equal, so it adds only junction leakage.
* Mhn is wide, so that cmp at 0.6 V, its ceiling while clamped at the fast corner, turns it on.
xmhn holdb cmp vss vss sg13_hv_nmos w=20u l=0.5u
xmhp holdb vss vdda vdda sg13_hv_pmos w=0.3u l=20u
* Its on-resistance near 100 kOhm leaves A1 a millivolt of error at 10 nA, enough to leave the clamp quickly.
xmh sum holdb vcm vcm sg13_hv_pmos w=0.5u l=4u
* power-up hold
* Until the bias core runs and vdda clears 2 Vbe plus a PMOS Vsg, nothing else sinks the sensor current, which
* would charge the pin a junction above vdda while ve sits low. The hold takes sum to ground until the core
* runs and ties it to ve after that, so every npn stays near its Vbe, and lets go some 20 us after the supply
* is ready.
* supply detector, 2 Vbe at 1 uA as the op-amps' highest input against vdda less a Vsg
xmra rref ib vdda vdda sg13_hv_pmos w=2u l=1u
xqda rref rref rmid vss npn13G2 Nx=1 selft=0
xqdb rmid rmid vss vss npn13G2 Nx=1 selft=0
* 6 uA from the op-amps' bias, 3.4 uA at trim -4, against a 1.3 uA leak, so ready rises near vdda = 2 Vbe + 0.9 V
xmrt rtail ib vdda vdda sg13_hv_pmos w=12u l=1u ng=2
xmrd ready rref rtail vdda sg13_hv_pmos w=2u l=2u
* leak in two halves, so that no part of either channel lies over 20 um from a tie
xmrla ready vdda rleak vss sg13_hv_nmos w=0.5u l=40u
xmrlb rleak vdda vss vss sg13_hv_nmos w=0.5u l=40u
* release, 0.1 uA takes 1.35 pF from vdda to ground in about 40 us
* The capacitor's bottom plate is on vdda, so notready follows the supply up before any device conducts.
xmip notready ready vdda vdda sg13_hv_pmos w=1u l=1u
xmin notready ready rdelay vss sg13_hv_nmos w=1u l=1u
xmid rdelay iauxp vss vss sg13_hv_nmos w=0.5u l=20u
xcn notready vdda cap_cmim w=30u l=30u
* core detector, high until Iaux flows
* The pull-up passes under 0.9 uA at every corner, and the wide sink holds nocore a few mV above ground.
xmcpa nocore vss rcore vdda sg13_hv_pmos w=0.3u l=20u
xmcpb rcore vss vdda vdda sg13_hv_pmos w=0.3u l=20u
xmcn nocore iauxp vss vss sg13_hv_nmos w=4u l=1u
* switches
* Mps holds sum under 1.2 V while vdda is still below an NMOS threshold. Mnv takes sum to ground until Iaux
* flows, so that ve never falls below a charged sum. Mns then carries the input to ve and the clamp.
xmps sum ready vss vdda sg13_hv_pmos w=2u l=0.5u
xmns sum notready ve vss sg13_hv_nmos w=20u l=1u ng=2
xmnv sum nocore vss vss sg13_hv_nmos w=2u l=1u
* ref at vcm, so that the reference loop's capacitor is charged when the hold lets go
xmpr ref ready vcm vdda sg13_hv_pmos w=0.5u l=4u
.ends logcore
