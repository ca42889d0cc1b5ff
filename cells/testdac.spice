* Test current DAC

.subckt testdac iref sum b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b low lowb high highb test testb vdda vss

* enable the reference input in either range, minimum switches
XEL iref low ncas vss sg13_hv_nmos w=1u l=0.45u
XEH iref high ncas vss sg13_hv_nmos w=1u l=0.45u

* Iref to 0.32 Iref, 25:8 fingers of 1 um, cascoded
* The cascode holds the output at the diode's Vds; without it pg, 2 V higher, adds 1.5 to 2 % of gain.
XNI nin nin vss vss sg13_hv_nmos w=25u l=20u ng=25
XNO no nin vss vss sg13_hv_nmos w=8u l=20u ng=8
XCI ncas ncas nin vss sg13_hv_nmos w=25u l=4u ng=25
XCO pg ncas no vss sg13_hv_nmos w=8u l=4u ng=8

* hold everything off outside test mode, minimum switches
XND1 nin lowb nd vss sg13_hv_nmos w=1u l=0.45u
XND2 nd highb vss vss sg13_hv_nmos w=1u l=0.45u
XPU1 pu low vdda vdda sg13_hv_pmos w=1u l=0.45u
XPU2 pg high pu vdda sg13_hv_pmos w=1u l=0.45u

* unit reference, 32 diodes in the low range and one in the high range
* Units W 2 um L 22.5 um (45 um2): about 1.2 % sigma at gm/ID 18 (10 nA) and 0.5 % at
* gm/ID 7 (320 nA), and an Early voltage of several hundred volts, so no cascode
XR0 pg pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR1 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR2 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR3 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR4 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR5 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR6 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR7 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR8 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR9 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR10 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR11 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR12 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR13 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR14 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR15 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR16 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR17 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR18 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR19 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR20 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR21 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR22 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR23 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR24 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR25 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR26 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR27 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR28 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR29 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR30 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XR31 rx pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XSL pg lowb rx vdda sg13_hv_pmos w=1u l=0.45u
XRD0 vdda vdda vdda vdda sg13_hv_pmos w=2u l=22.5u
XRD1 vdda vdda vdda vdda sg13_hv_pmos w=2u l=22.5u

* unit sources, binary groups of 1, 2, 4, 8 and 16
XU0 g0 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU1 g1 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU2 g1 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU3 g2 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU4 g2 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU5 g2 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU6 g2 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU7 g3 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU8 g3 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU9 g3 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU10 g3 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU11 g3 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU12 g3 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU13 g3 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU14 g3 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU15 g4 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU16 g4 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU17 g4 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU18 g4 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU19 g4 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU20 g4 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU21 g4 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU22 g4 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU23 g4 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU24 g4 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU25 g4 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU26 g4 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU27 g4 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU28 g4 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU29 g4 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XU30 g4 pg vdda vdda sg13_hv_pmos w=2u l=22.5u
XUD0 vdda vdda vdda vdda sg13_hv_pmos w=2u l=22.5u
XUD1 vdda vdda vdda vdda sg13_hv_pmos w=2u l=22.5u

* steer each group to the output or the dump
* Small switches, a few mV of drop at 5 uA with the gate at vss.
XSO0 dac b0b g0 vdda sg13_hv_pmos w=1u l=0.45u
XSD0 vss b0 g0 vdda sg13_hv_pmos w=1u l=0.45u
XSO1 dac b1b g1 vdda sg13_hv_pmos w=1u l=0.45u
XSD1 vss b1 g1 vdda sg13_hv_pmos w=1u l=0.45u
XSO2 dac b2b g2 vdda sg13_hv_pmos w=1u l=0.45u
XSD2 vss b2 g2 vdda sg13_hv_pmos w=1u l=0.45u
XSO3 dac b3b g3 vdda sg13_hv_pmos w=1u l=0.45u
XSD3 vss b3 g3 vdda sg13_hv_pmos w=1u l=0.45u
XSO4 dac b4b g4 vdda sg13_hv_pmos w=1u l=0.45u
XSD4 vss b4 g4 vdda sg13_hv_pmos w=1u l=0.45u

* T-switch into sum, middle node grounded while off
* Minimum devices keep the junction at sum small, under 1 pA at 70 C.
XT1 mid testb dac vdda sg13_hv_pmos w=1u l=0.45u
XT2 sum testb mid vdda sg13_hv_pmos w=1u l=0.45u
XTN mid testb vss vss sg13_hv_nmos w=1u l=0.45u

* wire loads
XCpg pg vss cparasitic c=8f
XCrx rx vss cparasitic c=5f
XCdac dac vss cparasitic c=5f
XCsum sum vss cparasitic c=3f
XCiref iref vss cparasitic c=3f
XCg3 g3 vss cparasitic c=3f
XCg4 g4 vss cparasitic c=3f

.ends testdac
