opamp open-loop gain and output drive

.param ib_ua = 5
.param vcm = 1.4

vdd vdda 0 {vdd}

* Drive the open loop into 12 pF
* The loop is closed at DC through 1 GOhm and 1 F, so the operating point holds.
xol inp inn out bias1 vdda 0 opamp
ibias1 bias1 0 {ib_ua*1u}
vinp inp 0 dc {vcm} ac 1
rdc out inn 1g
cdc inn 0 1
cload out 0 12p

* Hold the output at 0.3 V while it sinks 12 uA
xsk inp2 inn2 out2 bias2 vdda 0 opamp
ibias2 bias2 0 {ib_ua*1u}
vinp2 inp2 0 dc {vcm} ac 1
eshift fb2 shift out2 0 1
vshift shift 0 {vcm-0.3}
rdc2 fb2 inn2 1g
cdc2 inn2 0 1
isink2 vdda out2 12u
cload2 out2 0 12p

* Overdrive low with the output at 0.15 V
xlo inp3 inn3 out3 bias3 vdda 0 opamp
ibias3 bias3 0 {ib_ua*1u}
vinp3 inp3 0 {vcm-0.2}
vinn3 inn3 0 {vcm}
vout3 out3 0 0.15

* Overdrive high with the output at 2.0 V
xhi inp4 inn4 out4 bias4 vdda 0 opamp
ibias4 bias4 0 {ib_ua*1u}
vinp4 inp4 0 {vcm+0.2}
vinn4 inn4 0 {vcm}
vout4 out4 0 2.0

.control
save out out2 inn inn2 i(vout3) i(vout4)

* Measure output drive
op
let isink_0v15_ua = -i(vout3)*1e6
let isource_2v0_ua = i(vout4)*1e6
let out_sink12u_v = v(out2)
print isink_0v15_ua isource_2v0_ua out_sink12u_v

* Measure loop gain and phase margin
ac dec 20 0.1 1g
let gain = vdb(out)
let phase = cph(out)*180/pi
meas ac a0_db find gain at=1
meas ac gbw_hz when gain=0
meas ac phase_ugf find phase at=gbw_hz
let gbw_mhz = gbw_hz/1e6
let pm_deg = 180 + phase_ugf
let gain2 = vdb(out2)
meas ac a0_sink12u_db find gain2 at=1
print gbw_mhz pm_deg
.endc

.end
