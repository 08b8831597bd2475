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
+ v(xdut.xiref.vg)={vdd-normal*0.686} v(xdut.xiref.ncc)={vdd-normal*0.686}
+ v(xdut.xiref.na)={vdd-normal*0.676} v(xdut.xiref.gp)={vdd-normal*0.684}
+ v(xdut.xiref.sum)={normal*0.523} v(xdut.xiref.vnb)={normal*0.709} v(xdut.xiref.nt)={normal*0.183}
+ v(xdut.xiref.ve)={normal*0.686} v(vx)={normal*0.685}

* ZERO STATE
* the transient starts here with uic: supply up, every mirror gate at its off rail
.ic v(VDD)={vdd} v(xdut.vbn)=0 v(xdut.xcore.vnc)=0 v(vbp)={vdd} v(xdut.vcp)={vdd}
+ v(xdut.vgm)={vdd} v(xdut.vgf)={vdd}

* ENA is high, so the enables start asserted: an ENI left at 0 V would let bias_iref's VX pull-up
* lift VX in the first step
.ic v(xdut.eni)={vdd} v(xdut.enab)=0

* bias_iref at its off rails: PMOS gates, and every node above an off PMOS, at VDD, the rest at
* VSS. The Miller cap's top plate and RZ go to VDD with VG, because a plate left at 0 V would pull
* VG down through RZ in the first step and start the amplifier by itself
.ic v(xdut.xiref.vg)={vdd} v(xdut.xiref.ncc)={vdd} v(xdut.xiref.z1)={vdd} v(xdut.xiref.z2)={vdd}
+ v(xdut.xiref.z3)={vdd} v(xdut.xiref.z4)={vdd} v(xdut.xiref.z5)={vdd} v(xdut.xiref.z6)={vdd}
+ v(xdut.xiref.z7)={vdd} v(xdut.xiref.z8)={vdd} v(xdut.xiref.z9)={vdd} v(xdut.xiref.z10)={vdd}
+ v(xdut.xiref.z11)={vdd} v(xdut.xiref.na)={vdd}
+ v(xdut.xiref.gp)={vdd} v(xdut.xiref.ns)={vdd} v(xdut.xiref.ve0)={vdd} v(xdut.xiref.npc)={vdd}
+ v(xdut.xiref.npd)={vdd} v(xdut.xiref.nd1)={vdd} v(xdut.xiref.nr)={vdd} v(xdut.xiref.ni1)={vdd}
+ v(xdut.xiref.ni2)={vdd} v(xdut.xiref.ni3)={vdd} v(xdut.xiref.ni4)={vdd}
.ic v(xdut.xiref.sum)=0 v(xdut.xiref.vnb)=0 v(xdut.xiref.nt)=0 v(xdut.xiref.ve)=0 v(xdut.xiref.nd)=0
+ v(xdut.xiref.nb)=0 v(xdut.xiref.nsw)=0 v(xdut.xiref.nt0)=0 v(xdut.xiref.nt1)=0 v(xdut.xiref.nt2)=0
+ v(xdut.xiref.nt3)=0 v(xdut.xiref.nt4)=0 v(xdut.xiref.nt5)=0 v(xdut.xiref.r1)=0 v(xdut.xiref.r2)=0
+ v(xdut.xiref.r3)=0 v(xdut.xiref.r4)=0 v(xdut.xiref.r5)=0 v(xdut.xiref.r6)=0 v(xdut.xiref.r7)=0
+ v(xdut.xiref.r8)=0 v(xdut.xiref.r9)=0 v(xdut.xiref.r10)=0 v(xdut.xiref.r11)=0 v(xdut.xiref.r12)=0
+ v(xdut.xiref.r13)=0 v(xdut.xiref.r14)=0 v(xdut.xiref.r15)=0 v(xdut.xiref.r16)=0
+ v(xdut.xiref.r17)=0 v(xdut.xiref.r18)=0 v(xdut.xiref.r19)=0 v(xdut.xiref.r20)=0
+ v(xdut.xiref.r21)=0 v(xdut.xiref.r22)=0 v(xdut.xiref.r23)=0 v(xdut.xiref.r24)=0
+ v(xdut.xiref.r25)=0 v(xdut.xiref.r26)=0 v(xdut.xiref.r27)=0 v(xdut.xiref.r28)=0
+ v(xdut.xiref.r29)=0 v(xdut.xiref.r30)=0 v(xdut.xiref.r31)=0 v(xdut.xiref.r32)=0
+ v(xdut.xiref.r33)=0 v(xdut.xiref.r34)=0 v(xdut.xiref.r35)=0 v(xdut.xiref.r36)=0
+ v(xdut.xiref.r37)=0 v(xdut.xiref.r38)=0 v(xdut.xiref.r39)=0 v(xdut.xiref.nrc)=0 v(vx)=0 v(iref)=0 v(idac1)=0
+ v(idac2)=0 v(idac3)=0 v(idac4)=0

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
let iref = i(viref)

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
meas tran tran_iref_a avg i(viref) from=380u to=400u
let iout = vector(4)
let iout[0] = tran_iout1_a
let iout[1] = tran_iout2_a
let iout[2] = tran_iout3_a
let iout[3] = tran_iout4_a
let iref = tran_iref_a

* bias_iref must sit within 50 mV of its off rails at the first stored sample (2 ns), or the
* initial conditions started it
let rail = vector(8)
let rail[0] = abs(v(xdut.xiref.vg)[0] - v(VDD)[0])
let rail[1] = abs(v(xdut.xiref.ncc)[0] - v(VDD)[0])
let rail[2] = abs(v(xdut.xiref.na)[0] - v(VDD)[0])
let rail[3] = abs(v(xdut.xiref.gp)[0] - v(VDD)[0])
let rail[4] = abs(v(xdut.xiref.sum)[0])
let rail[5] = abs(v(xdut.xiref.vnb)[0])
let rail[6] = abs(v(xdut.xiref.ve)[0])
let rail[7] = abs(v(vx)[0])
let start_gap = vecmax(rail)
if start_gap > 0.05
  echo "no zero-state figures: a bias_iref node starts $&start_gap V from its off rail"
  quit 1
end

* NORMAL OPERATING POINT
alterparam normal=1
reset
op
let iout = vector(4)
let iout[0] = i(vr1)
let iout[1] = i(vr2)
let iout[2] = i(vr3)
let iout[3] = i(vr4)
let iref = i(viref)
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

let iref_op = 100 * op1.iref / op2.iref
let iref_tran = 100 * tran1.iref / op2.iref
let iref_normal_ua = 1e6 * op2.iref
echo "iref_normal_ua = $&iref_normal_ua"
echo "iref_ratio_pct = $&iref_op"
echo "iref_ratio_pct = $&iref_tran"
.endc
