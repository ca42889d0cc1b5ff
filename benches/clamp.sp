Twilog emitter clamp margin testbench
.include benches/blocks.inc
.include benches/nodeset_blocks.inc

* input current 10^v(decade) x 10 nA
vdecade decade 0 2
binput 0 sum i='1e-8*pow(10, v(decade))'

* copies of the clamp's sense device Mc and sink Mi, read by ammeters
* The core is extracted, which renames its devices, so copies on the core's nets stand in for them. At 10 nA
* Mi sits in triode carrying exactly what Mc passes, so the sink copy is held in saturation to read the
* current that Mc must overcome. Each copy draws its own mismatch, like the device it stands for.
vsensemeter sensemeter 0 0.05
xsensecopy sensemeter iauxn xcore.vs xcore.vs sg13_hv_pmos w=5u l=1u
vsinkmeter sinkmeter 0 1
xsinkcopy sinkmeter iauxp 0 0 sg13_hv_nmos w=0.5u l=20u


.control
* Step the trim on the harness's thermometer and sweep down from 1 uA, where each code's guess was taken, to 10 nA.
foreach code 0 -4 3
  alterparam trim_in = $code
  reset
  save v(decade) v(xcore.vs) v(xcore.xclamp) i(vsensemeter) i(vsinkmeter)
  dc vdecade 2 0 -0.25
  let sense = abs(i(vsensemeter))
  let sink = abs(i(vsinkmeter))
  let margin = v(xcore.xclamp) - v(xcore.vs)
  wrdata clamp_{$code}.txt sense sink margin
  destroy
end
.endc
.end
