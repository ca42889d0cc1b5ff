Level shifter bank, toggling at vddd 1.08 V and the vddd detector in both supply orders

.include ../cells/lvlshift.spice

* bank a: supplies up, all inputs toggled with 10 ns edges through 2 kOhm
Vdda_a vdda_a 0 {vdd}
Vddd_a vddd_a 0 1.08
Vin_a drive_a 0 pulse(0 1.08 1u 10n 10n 2u 10u)
Rin_a0 drive_a ain0 2k
Rin_a1 drive_a ain1 2k
Rin_a2 drive_a ain2 2k
Rin_a3 drive_a ain3 2k
Rin_a4 drive_a ain4 2k
Rin_a5 drive_a ain5 2k
Rin_a6 drive_a ain6 2k
Rin_a7 drive_a ain7 2k
Rin_a8 drive_a ain8 2k
Rin_a9 drive_a ain9 2k
Rin_a10 drive_a ain10 2k
Rin_a11 drive_a ain11 2k
Rin_a12 drive_a ain12 2k
Rin_a13 drive_a ain13 2k
Rin_a14 drive_a ain14 2k
Rin_a15 drive_a ain15 2k
Rin_a16 drive_a ain16 2k
Rin_a17 drive_a ain17 2k
Rin_a18 drive_a ain18 2k
Rin_a19 drive_a ain19 2k
Rin_a20 drive_a ain20 2k
XA ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 ain8 ain9 ain10 ain11 ain12 ain13 ain14 ain15 ain16 ain17 ain18 ain19 ain20 aout0 aout1 aout2 aout3 aout4 aout5 aout6 aout7 aout8 aout9 aout10 aout11 aout12 aout13 aout14 aout15 aout16 aout17 aout18 aout19 aout20 aoutb0 aoutb1 aoutb2 aoutb3 aoutb4 aoutb5 aoutb6 aoutb7 aoutb8 aoutb9 aoutb10 aoutb11 aoutb12 aoutb13 aoutb14 aoutb15 aoutb16 aoutb17 aoutb18 aoutb19 aoutb20 vddd_a vdda_a 0 lvlshift

* bank b: vdda ramps first, vddd 200 us later; inputs follow vddd
Vdda_b vdda_b 0 pwl(0 0 10u {vdd})
Vddd_b vddd_b 0 pwl(0 0 200u 0 210u {vddd})
XB vddd_b vddd_b vddd_b vddd_b vddd_b vddd_b vddd_b vddd_b vddd_b vddd_b vddd_b vddd_b vddd_b vddd_b vddd_b vddd_b vddd_b vddd_b vddd_b vddd_b vddd_b bout0 bout1 bout2 bout3 bout4 bout5 bout6 bout7 bout8 bout9 bout10 bout11 bout12 bout13 bout14 bout15 bout16 bout17 bout18 bout19 bout20 boutb0 boutb1 boutb2 boutb3 boutb4 boutb5 boutb6 boutb7 boutb8 boutb9 boutb10 boutb11 boutb12 boutb13 boutb14 boutb15 boutb16 boutb17 boutb18 boutb19 boutb20 vddd_b vdda_b 0 lvlshift

* bank c: vddd ramps first, vdda 50 us later; even inputs high, odd inputs low
Vdda_c vdda_c 0 pwl(0 0 50u 0 60u {vdd})
Vddd_c vddd_c 0 pwl(0 0 10u {vddd})
XC vddd_c 0 vddd_c 0 vddd_c 0 vddd_c 0 vddd_c 0 vddd_c 0 vddd_c 0 vddd_c 0 vddd_c 0 vddd_c 0 vddd_c cout0 cout1 cout2 cout3 cout4 cout5 cout6 cout7 cout8 cout9 cout10 cout11 cout12 cout13 cout14 cout15 cout16 cout17 cout18 cout19 cout20 coutb0 coutb1 coutb2 coutb3 coutb4 coutb5 coutb6 coutb7 coutb8 coutb9 coutb10 coutb11 coutb12 coutb13 coutb14 coutb15 coutb16 coutb17 coutb18 coutb19 coutb20 vddd_c vdda_c 0 lvlshift

* next stage, 20 fF on every output
Cla0 aout0 0 20f
Clba0 aoutb0 0 20f
Cla1 aout1 0 20f
Clba1 aoutb1 0 20f
Cla2 aout2 0 20f
Clba2 aoutb2 0 20f
Cla3 aout3 0 20f
Clba3 aoutb3 0 20f
Cla4 aout4 0 20f
Clba4 aoutb4 0 20f
Cla5 aout5 0 20f
Clba5 aoutb5 0 20f
Cla6 aout6 0 20f
Clba6 aoutb6 0 20f
Cla7 aout7 0 20f
Clba7 aoutb7 0 20f
Cla8 aout8 0 20f
Clba8 aoutb8 0 20f
Cla9 aout9 0 20f
Clba9 aoutb9 0 20f
Cla10 aout10 0 20f
Clba10 aoutb10 0 20f
Cla11 aout11 0 20f
Clba11 aoutb11 0 20f
Cla12 aout12 0 20f
Clba12 aoutb12 0 20f
Cla13 aout13 0 20f
Clba13 aoutb13 0 20f
Cla14 aout14 0 20f
Clba14 aoutb14 0 20f
Cla15 aout15 0 20f
Clba15 aoutb15 0 20f
Cla16 aout16 0 20f
Clba16 aoutb16 0 20f
Cla17 aout17 0 20f
Clba17 aoutb17 0 20f
Cla18 aout18 0 20f
Clba18 aoutb18 0 20f
Cla19 aout19 0 20f
Clba19 aoutb19 0 20f
Cla20 aout20 0 20f
Clba20 aoutb20 0 20f
Clb0 bout0 0 20f
Clbb0 boutb0 0 20f
Clb1 bout1 0 20f
Clbb1 boutb1 0 20f
Clb2 bout2 0 20f
Clbb2 boutb2 0 20f
Clb3 bout3 0 20f
Clbb3 boutb3 0 20f
Clb4 bout4 0 20f
Clbb4 boutb4 0 20f
Clb5 bout5 0 20f
Clbb5 boutb5 0 20f
Clb6 bout6 0 20f
Clbb6 boutb6 0 20f
Clb7 bout7 0 20f
Clbb7 boutb7 0 20f
Clb8 bout8 0 20f
Clbb8 boutb8 0 20f
Clb9 bout9 0 20f
Clbb9 boutb9 0 20f
Clb10 bout10 0 20f
Clbb10 boutb10 0 20f
Clb11 bout11 0 20f
Clbb11 boutb11 0 20f
Clb12 bout12 0 20f
Clbb12 boutb12 0 20f
Clb13 bout13 0 20f
Clbb13 boutb13 0 20f
Clb14 bout14 0 20f
Clbb14 boutb14 0 20f
Clb15 bout15 0 20f
Clbb15 boutb15 0 20f
Clb16 bout16 0 20f
Clbb16 boutb16 0 20f
Clb17 bout17 0 20f
Clbb17 boutb17 0 20f
Clb18 bout18 0 20f
Clbb18 boutb18 0 20f
Clb19 bout19 0 20f
Clbb19 boutb19 0 20f
Clb20 bout20 0 20f
Clbb20 boutb20 0 20f
Clc0 cout0 0 20f
Clbc0 coutb0 0 20f
Clc1 cout1 0 20f
Clbc1 coutb1 0 20f
Clc2 cout2 0 20f
Clbc2 coutb2 0 20f
Clc3 cout3 0 20f
Clbc3 coutb3 0 20f
Clc4 cout4 0 20f
Clbc4 coutb4 0 20f
Clc5 cout5 0 20f
Clbc5 coutb5 0 20f
Clc6 cout6 0 20f
Clbc6 coutb6 0 20f
Clc7 cout7 0 20f
Clbc7 coutb7 0 20f
Clc8 cout8 0 20f
Clbc8 coutb8 0 20f
Clc9 cout9 0 20f
Clbc9 coutb9 0 20f
Clc10 cout10 0 20f
Clbc10 coutb10 0 20f
Clc11 cout11 0 20f
Clbc11 coutb11 0 20f
Clc12 cout12 0 20f
Clbc12 coutb12 0 20f
Clc13 cout13 0 20f
Clbc13 coutb13 0 20f
Clc14 cout14 0 20f
Clbc14 coutb14 0 20f
Clc15 cout15 0 20f
Clbc15 coutb15 0 20f
Clc16 cout16 0 20f
Clbc16 coutb16 0 20f
Clc17 cout17 0 20f
Clbc17 coutb17 0 20f
Clc18 cout18 0 20f
Clbc18 coutb18 0 20f
Clc19 cout19 0 20f
Clbc19 coutb19 0 20f
Clc20 cout20 0 20f
Clbc20 coutb20 0 20f

* Cap the step at 0.5 us, because the default cap of tstep makes the 260 us run take 15 min.
.tran 1n 260u 0 0.5u
.save v(vdda_a) v(ain0) v(aout0) v(aoutb0) v(aout14) v(aoutb14) v(aout20) v(aoutb20) i(vdda_a) i(vddd_a)
.save v(vddd_b) v(bout0) v(boutb0) v(bout14) v(boutb14) v(bout20) v(boutb20) v(xb.rst) i(vdda_b)
.save v(cout0) v(coutb0) v(cout1) v(coutb1) v(cout20) v(coutb20) i(vdda_c)

.control
run

* delays of bank a, input at 0.54 V to output at half vdda
let half = v(vdda_a)[0] / 2
meas tran rise_out trig v(ain0) val=0.54 rise=1 targ v(aout0) val=$&half rise=1
meas tran fall_out trig v(ain0) val=0.54 fall=1 targ v(aout0) val=$&half fall=1
meas tran rise_outb trig v(ain0) val=0.54 fall=1 targ v(aoutb0) val=$&half rise=1
meas tran fall_outb trig v(ain0) val=0.54 rise=1 targ v(aoutb0) val=$&half fall=1
meas tran rise_out14 trig v(ain0) val=0.54 rise=1 targ v(aout14) val=$&half rise=1
meas tran rise_out20 trig v(ain0) val=0.54 rise=1 targ v(aout20) val=$&half rise=1
let delay_rise_ns = rise_out * 1e9
let delay_fall_ns = fall_out * 1e9
let delay_outb_rise_ns = rise_outb * 1e9
let delay_outb_fall_ns = fall_outb * 1e9
let delay_bit14_ns = rise_out14 * 1e9
let delay_bit20_ns = rise_out20 * 1e9

* static currents of bank a, inputs high and low
meas tran idda_high avg i(vdda_a) from=2.5u to=2.9u
meas tran idda_low avg i(vdda_a) from=8u to=9.9u
meas tran iddd_low avg i(vddd_a) from=8u to=9.9u
let idd_static_high_na = -idda_high * 1e9
let idd_static_low_na = -idda_low * 1e9
let iddd_static_na = -iddd_low * 1e9

* bank b: safe state while vddd is absent, release level, final state
meas tran safe_out_max_v max v(bout0) from=1u to=200u
meas tran safe_out14_max_v max v(bout14) from=1u to=200u
meas tran safe_out20_max_v max v(bout20) from=1u to=200u
meas tran safe_outb20_min_v min v(boutb20) from=12u to=200u
meas tran safe_outb_min_v min v(boutb0) from=12u to=200u
meas tran idda_absent avg i(vdda_b) from=100u to=199u
meas tran release_t when v(xb.rst)=$&half fall=1
meas tran release_vddd_v find v(vddd_b) when v(xb.rst)=$&half fall=1
meas tran late_out_v find v(bout0) at=250u
meas tran late_outb_v find v(boutb0) at=250u
let idd_vddd_absent_na = -idda_absent * 1e9
let release_us = release_t * 1e6

* bank c: outputs follow the inputs once vdda is up
meas tran first_out_high_v find v(cout0) at=250u
meas tran first_outb_high_v find v(coutb0) at=250u
meas tran first_out_low_v find v(cout1) at=250u
meas tran first_outb_low_v find v(coutb1) at=250u
meas tran first_out20_high_v find v(cout20) at=250u
meas tran first_outb20_high_v find v(coutb20) at=250u

echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_outb_rise_ns = $&delay_outb_rise_ns"
echo "delay_outb_fall_ns = $&delay_outb_fall_ns"
echo "delay_bit14_ns = $&delay_bit14_ns"
echo "delay_bit20_ns = $&delay_bit20_ns"
echo "idd_static_high_na = $&idd_static_high_na"
echo "idd_static_low_na = $&idd_static_low_na"
echo "iddd_static_na = $&iddd_static_na"
echo "idd_vddd_absent_na = $&idd_vddd_absent_na"
echo "safe_out_max_v = $&safe_out_max_v"
echo "safe_out14_max_v = $&safe_out14_max_v"
echo "safe_out20_max_v = $&safe_out20_max_v"
echo "safe_outb20_min_v = $&safe_outb20_min_v"
echo "safe_outb_min_v = $&safe_outb_min_v"
echo "release_us = $&release_us"
echo "release_vddd_v = $&release_vddd_v"
echo "late_out_v = $&late_out_v"
echo "late_outb_v = $&late_outb_v"
echo "first_out_high_v = $&first_out_high_v"
echo "first_outb_high_v = $&first_outb_high_v"
echo "first_out_low_v = $&first_out_low_v"
echo "first_outb_low_v = $&first_outb_low_v"
echo "first_out20_high_v = $&first_out20_high_v"
echo "first_outb20_high_v = $&first_outb20_high_v"
.endc

.end
