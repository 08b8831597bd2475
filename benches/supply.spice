Output currents across the supply range
.include ../cells/bias_top.spice
.include replica_pair.spice

* In ngspice's HSPICE mode every point of a supply sweep starts again from gmin stepping. From a
* poor start that step overflows the RF body expression, or lands on a false solution with the RF
* nodes hundreds of volts apart, where the kit's expression turns negative. A nodeset on the filter
* nodes keeps each point near the real one
.nodeset v(xdut.vgm)={vdd-1.1} v(xdut.vgf)={vdd-1.1}

* SUPPLY
VSUP vsrc 0 {vdd}
RSUP vsrc VDD 10

* GENERATOR
XDUT VDD 0 IOUT1 IOUT2 IOUT3 IOUT4 VBP SINK bias_open
VSINK VBP SINK 0

* REPLICA LOADS
VR1 IOUT1 T1 0
VR2 IOUT2 T2 0
VR3 IOUT3 T3 0
VR4 IOUT4 T4 0
XR1 T1 X1 0 replica_pair
XR2 T2 X2 0 replica_pair
XR3 T3 X3 0 replica_pair
XR4 T4 X4 0 replica_pair

.control
* SUPPLY SWEEP
* spread of each output over the sweep, in % of its mean over the sweep
dc vsup 1.62 1.98 0.01

* a sweep with a false point, VGF and VGM volts apart, prints no figures; only junction leakage
* flows in RF, which keeps them within a few mV
let filter_gap = vecmax(abs(v(xdut.vgf) - v(xdut.vgm)))
if filter_gap < 0.1
  let change1 = 100 * (vecmax(i(vr1)) - vecmin(i(vr1))) / mean(i(vr1))
  let change2 = 100 * (vecmax(i(vr2)) - vecmin(i(vr2))) / mean(i(vr2))
  let change3 = 100 * (vecmax(i(vr3)) - vecmin(i(vr3))) / mean(i(vr3))
  let change4 = 100 * (vecmax(i(vr4)) - vecmin(i(vr4))) / mean(i(vr4))
  echo "iout_change_pct = $&change1"
  echo "iout_change_pct = $&change2"
  echo "iout_change_pct = $&change3"
  echo "iout_change_pct = $&change4"
  let low_ua = 1e6 * i(vr1)[0]
  let high_ua = 1e6 * i(vr1)[length(i(vr1)) - 1]
  echo "iout1_at_1v62_ua = $&low_ua"
  echo "iout1_at_1v98_ua = $&high_ua"
else
  echo "no supply figures: a sweep point is a false solution, VGF - VGM up to $&filter_gap V"
end
.endc
