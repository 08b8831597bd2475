Supply current less the four outputs and IREF, from a settled transient

.param tramp=1u
.csparam tramp={tramp}

* SUPPLY
* VSUP reads the whole supply current; the ramp starts the transient from zero
VSUP vsrc 0 dc {vdd} pwl(0 0 {tramp} {vdd})
RSUP vsrc VDD 10

* GENERATOR AND REPLICA LOADS
.include loaded_generator.inc
.include op_start.inc

* TRUE ZERO
* under uic ngspice would start from the nodesets, so every node with one starts at 0 V
.ic v(vsrc)=0 v(VDD)=0 v(xdut.vbn)=0 v(xdut.xcore.vnc)=0 v(vbp)=0 v(xdut.vcp)=0
+ v(xdut.vgm)=0 v(xdut.vgf)=0 v(xdut.byp)=0 v(xdut.bypb)=0
+ v(xdut.xiref.sum)=0 v(xdut.xiref.vnb)=0 v(xdut.xiref.ve)=0 v(vx)=0

.save i(vsup) i(vr1) i(vr2) i(vr3) i(vr4) i(viref) i(vid1) i(vid2) i(vid3) i(vid4) v(xdut.vgf)
+ v(xdut.vgm)

.control
* OPERATING POINT
* for comparison only: the figure comes from the transient, which reaches the state that a real
* power-up leaves the start-up in (injectors off, boost off, bypass released)
op
let filter_gap = abs(v(xdut.vgf) - v(xdut.vgm))
if filter_gap > 1e-3
  echo "no supply-current figures: a false operating point, VGF - VGM = $&filter_gap V"
  quit 1
end
* VSUP's current flows into its + node, so the supply current is minus i(vsup). IREF is delivered
* current like the outputs, while the IDAC stand-in diodes stay in, because the DACs' reference
* diodes sit in the macro and draw from this supply
let idd_op = -i(vsup) - (i(vr1) + i(vr2) + i(vr3) + i(vr4)) - i(viref)
let iout_op = i(vr1) + i(vr2) + i(vr3) + i(vr4)
let iref_op = i(viref)

* SETTLED TRANSIENT
* 600 us from zero, then the mean over the last 100 us. RF times CF is 114 us at tt (start-up
* bench), but the bypass holds VGF to VGM until the slaves are near their current, so the outputs
* settle within about 10 us and the check below confirms it
tran 0.2u 600u 0 0.5u uic
meas tran isup_avg avg i(vsup) from=500u to=600u
let iout_sum = i(vr1) + i(vr2) + i(vr3) + i(vr4)
meas tran iout_avg avg iout_sum from=500u to=600u
meas tran iref_avg avg i(viref) from=500u to=600u
let idac_sum = i(vid1) + i(vid2) + i(vid3) + i(vid4)
meas tran idac_avg avg idac_sum from=500u to=600u
let idd = -isup_avg - iout_avg - iref_avg

* a run whose outputs are not where the .op puts them has not settled, and prints no figure
let settle_error = abs(iout_avg / op1.iout_op - 1)
if settle_error > 0.01
  echo "no supply-current figure: the outputs are $&settle_error from the .op value at 500 us"
  quit 1
end
let settle_error = abs(iref_avg / op1.iref_op - 1)
if settle_error > 0.01
  echo "no supply-current figure: IREF is $&settle_error from the .op value at 500 us"
  quit 1
end

let idd_ua = 1e6 * idd
let idd_op_ua = 1e6 * op1.idd_op
let iout_total_ua = 1e6 * iout_avg
echo "idd_ua = $&idd_ua"
echo "idd_op_ua = $&idd_op_ua"
echo "iout_total_ua = $&iout_total_ua"
let iref_ua = 1e6 * iref_avg
let idac_total_ua = 1e6 * idac_avg
echo "iref_ua = $&iref_ua"
echo "idac_total_ua = $&idac_total_ua"
.endc
