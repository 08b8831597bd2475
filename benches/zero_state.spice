Start-up from the zero-current state, by .op and by a transient at full supply

* No noopiter here: with it, gmin stepping from the normal nodesets landed on a false solution
* 3.9 V across RF at ff, 85 C, 1.98 V

* NODESETS
* normal=0 starts from the zero-current state, normal=1 from the normal operating point, with the
* PMOS-side nodes held at their tt, 1.8 V distance below VDD
.param normal=0
.nodeset v(xdut.vbn)={normal*0.431} v(xdut.xcore.vnc)={normal*0.656}
+ v(vbp)={vdd-normal*0.683} v(xdut.vcp)={vdd-normal*0.786}
+ v(xdut.vgm)={vdd-normal*1.096} v(xdut.vgf)={vdd-normal*1.096}

* ZERO STATE
* the transient starts here with uic: supply up, every mirror gate at its off rail
.ic v(VDD)={vdd} v(xdut.vbn)=0 v(xdut.xcore.vnc)=0 v(vbp)={vdd} v(xdut.vcp)={vdd}
+ v(xdut.vgm)={vdd} v(xdut.vgf)={vdd}

* SUPPLY
VSUP vsrc 0 {vdd}
RSUP vsrc VDD 10

* GENERATOR AND REPLICA LOADS
.include loaded_generator.inc

.control
* FROM THE ZERO STATE BY .OP
op
let iout = vector(4)
let iout[0] = i(vr1)
let iout[1] = i(vr2)
let iout[2] = i(vr3)
let iout[3] = i(vr4)

* FROM THE ZERO STATE BY A TRANSIENT
* 400 us, about three times RF times CF, while the bypass settles the outputs within about 10 us;
* the output is the mean over the last 20 us. A supply
* sweep by dc was tried first: in HSPICE mode each of its points restarts from gmin stepping and
* lands on false solutions of the RF body expression at tt, -20 C
tran 0.2u 400u 0 0.5u uic
meas tran tran_iout1_a avg i(vr1) from=380u to=400u
meas tran tran_iout2_a avg i(vr2) from=380u to=400u
meas tran tran_iout3_a avg i(vr3) from=380u to=400u
meas tran tran_iout4_a avg i(vr4) from=380u to=400u
let iout = vector(4)
let iout[0] = tran_iout1_a
let iout[1] = tran_iout2_a
let iout[2] = tran_iout3_a
let iout[3] = tran_iout4_a

* NORMAL OPERATING POINT
alterparam normal=1
reset
op
let iout = vector(4)
let iout[0] = i(vr1)
let iout[1] = i(vr2)
let iout[2] = i(vr3)
let iout[3] = i(vr4)
print v(xdut.vbn) v(vbp) v(xdut.vgf)

* only junction leakage flows in RF, so VGF and VGM stay within a few mV, while a false solution
* of the kit's res_xhigh_po expression puts them volts apart. Past 0.1 V the bench prints no ratio
let gap = vector(2)
let gap[0] = abs(op1.v(xdut.vgf) - op1.v(xdut.vgm))
let gap[1] = abs(op2.v(xdut.vgf) - op2.v(xdut.vgm))
let filter_gap = vecmax(gap)
if filter_gap > 0.1
  echo "no zero-state figures: a false solution, VGF - VGM up to $&filter_gap V"
  quit 1
end

let ratio_op = 100 * vecmin(op1.iout / op2.iout)
let ratio_tran = 100 * vecmin(tran1.iout / op2.iout)
let normal_ua = 1e6 * vecmin(op2.iout)
echo "iout_normal_ua = $&normal_ua"
echo "iout_ratio_pct = $&ratio_op"
echo "iout_ratio_pct = $&ratio_tran"
.endc
