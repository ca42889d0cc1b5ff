* Level shifter bank with vddd detector

.subckt lvlshift in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 out16 out17 out18 out19 out20 outb0 outb1 outb2 outb3 outb4 outb5 outb6 outb7 outb8 outb9 outb10 outb11 outb12 outb13 outb14 outb15 outb16 outb17 outb18 outb19 outb20 vddd vdda vss

* vddd detector, det high while vddd is below 0.55 to 0.72 V
* Four series PMOS of L 20 um held on by vss set the load near 0.4 uA, the only static
* current once vddd is up. With vddd absent the sense device is off and nothing flows.
XDL1 dl1 vss vdda vdda sg13_hv_pmos w=0.3u l=20u
XDL2 dl2 vss dl1 vdda sg13_hv_pmos w=0.3u l=20u
XDL3 dl3 vss dl2 vdda sg13_hv_pmos w=0.3u l=20u
XDL4 det vss dl3 vdda sg13_hv_pmos w=0.3u l=20u
* sense device near gm/ID 18 at the load current, so the trip sits about a threshold up
XDS det vddd vss vss sg13_hv_nmos w=3u l=2u

* buffer the detector into rst and rstb, first stage small on the weak det node
XD1P detb det vdda vdda sg13_hv_pmos w=0.5u l=0.45u
XD1N detb det vss vss sg13_hv_nmos w=0.3u l=0.45u
XD2P rst detb vdda vdda sg13_hv_pmos w=2u l=0.45u
XD2N rst detb vss vss sg13_hv_nmos w=1u l=0.45u
XD3P rstb rst vdda vdda sg13_hv_pmos w=2u l=0.45u
XD3N rstb rst vss vss sg13_hv_nmos w=1u l=0.45u

* shifter 0, input inverter on vddd
XIP0 inb0 in0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN0 inb0 in0 vss vss sg13_lv_nmos w=0.3u l=0.13u
* Pull-downs driven from 1.08 V must beat the long PMOS at 3.6 V.
XLP0 xb0 x0 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP0 x0 xb0 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN0 xb0 in0 ne0 vss sg13_hv_nmos w=4u l=0.45u
XLE0 ne0 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN0 x0 inb0 vss vss sg13_hv_nmos w=4u l=0.45u
* safe state, x low and xb high
XSN0 x0 rst vss vss sg13_hv_nmos w=1u l=0.45u
* output buffers, sized for a few tens of fF
XOP0 out0 xb0 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON0 out0 xb0 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP0 outb0 x0 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN0 outb0 x0 vss vss sg13_hv_nmos w=0.5u l=0.45u

* shifter 1
XIP1 inb1 in1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN1 inb1 in1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XLP1 xb1 x1 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP1 x1 xb1 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN1 xb1 in1 ne1 vss sg13_hv_nmos w=4u l=0.45u
XLE1 ne1 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN1 x1 inb1 vss vss sg13_hv_nmos w=4u l=0.45u
XSN1 x1 rst vss vss sg13_hv_nmos w=1u l=0.45u
XOP1 out1 xb1 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON1 out1 xb1 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP1 outb1 x1 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN1 outb1 x1 vss vss sg13_hv_nmos w=0.5u l=0.45u

* shifter 2
XIP2 inb2 in2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN2 inb2 in2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XLP2 xb2 x2 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP2 x2 xb2 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN2 xb2 in2 ne2 vss sg13_hv_nmos w=4u l=0.45u
XLE2 ne2 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN2 x2 inb2 vss vss sg13_hv_nmos w=4u l=0.45u
XSN2 x2 rst vss vss sg13_hv_nmos w=1u l=0.45u
XOP2 out2 xb2 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON2 out2 xb2 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP2 outb2 x2 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN2 outb2 x2 vss vss sg13_hv_nmos w=0.5u l=0.45u

* shifter 3
XIP3 inb3 in3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN3 inb3 in3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XLP3 xb3 x3 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP3 x3 xb3 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN3 xb3 in3 ne3 vss sg13_hv_nmos w=4u l=0.45u
XLE3 ne3 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN3 x3 inb3 vss vss sg13_hv_nmos w=4u l=0.45u
XSN3 x3 rst vss vss sg13_hv_nmos w=1u l=0.45u
XOP3 out3 xb3 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON3 out3 xb3 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP3 outb3 x3 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN3 outb3 x3 vss vss sg13_hv_nmos w=0.5u l=0.45u

* shifter 4
XIP4 inb4 in4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN4 inb4 in4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XLP4 xb4 x4 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP4 x4 xb4 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN4 xb4 in4 ne4 vss sg13_hv_nmos w=4u l=0.45u
XLE4 ne4 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN4 x4 inb4 vss vss sg13_hv_nmos w=4u l=0.45u
XSN4 x4 rst vss vss sg13_hv_nmos w=1u l=0.45u
XOP4 out4 xb4 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON4 out4 xb4 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP4 outb4 x4 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN4 outb4 x4 vss vss sg13_hv_nmos w=0.5u l=0.45u

* shifter 5
XIP5 inb5 in5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN5 inb5 in5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XLP5 xb5 x5 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP5 x5 xb5 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN5 xb5 in5 ne5 vss sg13_hv_nmos w=4u l=0.45u
XLE5 ne5 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN5 x5 inb5 vss vss sg13_hv_nmos w=4u l=0.45u
XSN5 x5 rst vss vss sg13_hv_nmos w=1u l=0.45u
XOP5 out5 xb5 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON5 out5 xb5 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP5 outb5 x5 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN5 outb5 x5 vss vss sg13_hv_nmos w=0.5u l=0.45u

* shifter 6
XIP6 inb6 in6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN6 inb6 in6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XLP6 xb6 x6 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP6 x6 xb6 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN6 xb6 in6 ne6 vss sg13_hv_nmos w=4u l=0.45u
XLE6 ne6 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN6 x6 inb6 vss vss sg13_hv_nmos w=4u l=0.45u
XSN6 x6 rst vss vss sg13_hv_nmos w=1u l=0.45u
XOP6 out6 xb6 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON6 out6 xb6 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP6 outb6 x6 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN6 outb6 x6 vss vss sg13_hv_nmos w=0.5u l=0.45u

* shifter 7
XIP7 inb7 in7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN7 inb7 in7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XLP7 xb7 x7 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP7 x7 xb7 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN7 xb7 in7 ne7 vss sg13_hv_nmos w=4u l=0.45u
XLE7 ne7 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN7 x7 inb7 vss vss sg13_hv_nmos w=4u l=0.45u
XSN7 x7 rst vss vss sg13_hv_nmos w=1u l=0.45u
XOP7 out7 xb7 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON7 out7 xb7 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP7 outb7 x7 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN7 outb7 x7 vss vss sg13_hv_nmos w=0.5u l=0.45u

* shifter 8
XIP8 inb8 in8 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN8 inb8 in8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XLP8 xb8 x8 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP8 x8 xb8 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN8 xb8 in8 ne8 vss sg13_hv_nmos w=4u l=0.45u
XLE8 ne8 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN8 x8 inb8 vss vss sg13_hv_nmos w=4u l=0.45u
XSN8 x8 rst vss vss sg13_hv_nmos w=1u l=0.45u
XOP8 out8 xb8 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON8 out8 xb8 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP8 outb8 x8 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN8 outb8 x8 vss vss sg13_hv_nmos w=0.5u l=0.45u

* shifter 9
XIP9 inb9 in9 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN9 inb9 in9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XLP9 xb9 x9 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP9 x9 xb9 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN9 xb9 in9 ne9 vss sg13_hv_nmos w=4u l=0.45u
XLE9 ne9 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN9 x9 inb9 vss vss sg13_hv_nmos w=4u l=0.45u
XSN9 x9 rst vss vss sg13_hv_nmos w=1u l=0.45u
XOP9 out9 xb9 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON9 out9 xb9 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP9 outb9 x9 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN9 outb9 x9 vss vss sg13_hv_nmos w=0.5u l=0.45u

* shifter 10
XIP10 inb10 in10 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN10 inb10 in10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XLP10 xb10 x10 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP10 x10 xb10 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN10 xb10 in10 ne10 vss sg13_hv_nmos w=4u l=0.45u
XLE10 ne10 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN10 x10 inb10 vss vss sg13_hv_nmos w=4u l=0.45u
XSN10 x10 rst vss vss sg13_hv_nmos w=1u l=0.45u
XOP10 out10 xb10 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON10 out10 xb10 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP10 outb10 x10 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN10 outb10 x10 vss vss sg13_hv_nmos w=0.5u l=0.45u

* shifter 11
XIP11 inb11 in11 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN11 inb11 in11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XLP11 xb11 x11 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP11 x11 xb11 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN11 xb11 in11 ne11 vss sg13_hv_nmos w=4u l=0.45u
XLE11 ne11 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN11 x11 inb11 vss vss sg13_hv_nmos w=4u l=0.45u
XSN11 x11 rst vss vss sg13_hv_nmos w=1u l=0.45u
XOP11 out11 xb11 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON11 out11 xb11 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP11 outb11 x11 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN11 outb11 x11 vss vss sg13_hv_nmos w=0.5u l=0.45u

* shifter 12
XIP12 inb12 in12 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN12 inb12 in12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XLP12 xb12 x12 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP12 x12 xb12 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN12 xb12 in12 ne12 vss sg13_hv_nmos w=4u l=0.45u
XLE12 ne12 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN12 x12 inb12 vss vss sg13_hv_nmos w=4u l=0.45u
XSN12 x12 rst vss vss sg13_hv_nmos w=1u l=0.45u
XOP12 out12 xb12 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON12 out12 xb12 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP12 outb12 x12 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN12 outb12 x12 vss vss sg13_hv_nmos w=0.5u l=0.45u

* shifter 13
XIP13 inb13 in13 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN13 inb13 in13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XLP13 xb13 x13 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP13 x13 xb13 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN13 xb13 in13 ne13 vss sg13_hv_nmos w=4u l=0.45u
XLE13 ne13 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN13 x13 inb13 vss vss sg13_hv_nmos w=4u l=0.45u
XSN13 x13 rst vss vss sg13_hv_nmos w=1u l=0.45u
XOP13 out13 xb13 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON13 out13 xb13 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP13 outb13 x13 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN13 outb13 x13 vss vss sg13_hv_nmos w=0.5u l=0.45u

* shifter 14
XIP14 inb14 in14 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN14 inb14 in14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XLP14 xb14 x14 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP14 x14 xb14 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN14 xb14 in14 ne14 vss sg13_hv_nmos w=4u l=0.45u
XLE14 ne14 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN14 x14 inb14 vss vss sg13_hv_nmos w=4u l=0.45u
XSN14 x14 rst vss vss sg13_hv_nmos w=1u l=0.45u
XOP14 out14 xb14 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON14 out14 xb14 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP14 outb14 x14 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN14 outb14 x14 vss vss sg13_hv_nmos w=0.5u l=0.45u

* shifter 15
XIP15 inb15 in15 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN15 inb15 in15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XLP15 xb15 x15 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP15 x15 xb15 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN15 xb15 in15 ne15 vss sg13_hv_nmos w=4u l=0.45u
XLE15 ne15 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN15 x15 inb15 vss vss sg13_hv_nmos w=4u l=0.45u
XSN15 x15 rst vss vss sg13_hv_nmos w=1u l=0.45u
XOP15 out15 xb15 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON15 out15 xb15 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP15 outb15 x15 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN15 outb15 x15 vss vss sg13_hv_nmos w=0.5u l=0.45u

* shifter 16
XIP16 inb16 in16 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN16 inb16 in16 vss vss sg13_lv_nmos w=0.3u l=0.13u
XLP16 xb16 x16 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP16 x16 xb16 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN16 xb16 in16 ne16 vss sg13_hv_nmos w=4u l=0.45u
XLE16 ne16 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN16 x16 inb16 vss vss sg13_hv_nmos w=4u l=0.45u
XSN16 x16 rst vss vss sg13_hv_nmos w=1u l=0.45u
XOP16 out16 xb16 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON16 out16 xb16 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP16 outb16 x16 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN16 outb16 x16 vss vss sg13_hv_nmos w=0.5u l=0.45u

* shifter 17
XIP17 inb17 in17 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN17 inb17 in17 vss vss sg13_lv_nmos w=0.3u l=0.13u
XLP17 xb17 x17 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP17 x17 xb17 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN17 xb17 in17 ne17 vss sg13_hv_nmos w=4u l=0.45u
XLE17 ne17 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN17 x17 inb17 vss vss sg13_hv_nmos w=4u l=0.45u
XSN17 x17 rst vss vss sg13_hv_nmos w=1u l=0.45u
XOP17 out17 xb17 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON17 out17 xb17 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP17 outb17 x17 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN17 outb17 x17 vss vss sg13_hv_nmos w=0.5u l=0.45u

* shifter 18
XIP18 inb18 in18 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN18 inb18 in18 vss vss sg13_lv_nmos w=0.3u l=0.13u
XLP18 xb18 x18 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP18 x18 xb18 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN18 xb18 in18 ne18 vss sg13_hv_nmos w=4u l=0.45u
XLE18 ne18 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN18 x18 inb18 vss vss sg13_hv_nmos w=4u l=0.45u
XSN18 x18 rst vss vss sg13_hv_nmos w=1u l=0.45u
XOP18 out18 xb18 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON18 out18 xb18 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP18 outb18 x18 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN18 outb18 x18 vss vss sg13_hv_nmos w=0.5u l=0.45u

* shifter 19
XIP19 inb19 in19 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN19 inb19 in19 vss vss sg13_lv_nmos w=0.3u l=0.13u
XLP19 xb19 x19 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP19 x19 xb19 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN19 xb19 in19 ne19 vss sg13_hv_nmos w=4u l=0.45u
XLE19 ne19 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN19 x19 inb19 vss vss sg13_hv_nmos w=4u l=0.45u
XSN19 x19 rst vss vss sg13_hv_nmos w=1u l=0.45u
XOP19 out19 xb19 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON19 out19 xb19 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP19 outb19 x19 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN19 outb19 x19 vss vss sg13_hv_nmos w=0.5u l=0.45u

* shifter 20
XIP20 inb20 in20 vddd vddd sg13_lv_pmos w=0.6u l=0.13u
XIN20 inb20 in20 vss vss sg13_lv_nmos w=0.3u l=0.13u
XLP20 xb20 x20 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XRP20 x20 xb20 vdda vdda sg13_hv_pmos w=0.3u l=1.5u
XLN20 xb20 in20 ne20 vss sg13_hv_nmos w=4u l=0.45u
XLE20 ne20 rstb vss vss sg13_hv_nmos w=4u l=0.45u
XRN20 x20 inb20 vss vss sg13_hv_nmos w=4u l=0.45u
XSN20 x20 rst vss vss sg13_hv_nmos w=1u l=0.45u
XOP20 out20 xb20 vdda vdda sg13_hv_pmos w=1u l=0.45u
XON20 out20 xb20 vss vss sg13_hv_nmos w=0.5u l=0.45u
XBP20 outb20 x20 vdda vdda sg13_hv_pmos w=1u l=0.45u
XBN20 outb20 x20 vss vss sg13_hv_nmos w=0.5u l=0.45u

.ends lvlshift
