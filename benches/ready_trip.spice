Trip points of the two ready detectors, one mismatch sample a run

* MISMATCH
.param mc_mm_switch=1

* SUPPLY
VSUP vsrc 0 {vdd}
RSUP vsrc VDD 10

* GENERATOR AND REPLICA LOADS
.include loaded_generator.inc
.include op_start.inc
* bias_iref's PMOS gates too, between their typical and slow-cold values: with only its NMOS side
* set, one ss mismatch sample ended in ngspice's transient fallback with the bypass still closed
.nodeset v(xdut.xiref.vg)={vdd-0.75} v(xdut.xiref.gp)={vdd-0.75}

* TEST CURRENTS
* IM feeds part of the master sink's current into VGM, so the master carries less. IF lifts VGF
* above VGM through RF, and IL pulls it below. Each ramps slowly against the detector it probes
.param im_top=5u if_top=20n im_on=1 if_on=0 il_on=0
.csparam im_top={im_top}
IM 0 xdut.vgm dc 0 pwl(0 0 10u 0 210u {im_top*im_on})
IF 0 xdut.vgf dc 0 pwl(0 0 10u 0 210u {if_top*if_on})
IL xdut.vgf 0 dc 0 pwl(0 0 10u 0 210u {if_top*il_on})

.save v(VDD) v(xdut.vgm) v(xdut.vgf) v(xdut.byp) i(vsink)

.control
* OPERATING POINT
* Where Newton's method and its steppings fail, ngspice's fallback is a transient from power-up.
* Its default 10 us ends with the bypass still closed, so it runs 300 us, past the filter's
* settling (its time constant is 95 to 145 us); the checks below still refuse a point where the
* filter has not settled or the bypass is closed
optran 1 1 1 100n 300u 0
op
let filter_gap = abs(v(xdut.vgf) - v(xdut.vgm))
if filter_gap > 1e-3
  echo "no trip points: a false operating point, VGF - VGM = $&filter_gap V"
  quit 1
end
let leak_mv = 1000 * (v(xdut.vgf) - v(xdut.vgm))
let vhalf = v(VDD) / 2
let core_a = i(vsink)
let closed = v(xdut.byp) - vhalf
if closed > 0
  echo "no trip points: the bypass is closed at the operating point"
  quit 1
end
echo "leak_mv = $&leak_mv"

* MASTER DETECTOR
* share of the core current left in the master when the bypass starts to close
tran 0.2u 220u 0 1u
meas tran t_master when v(xdut.byp)=$&op1.vhalf rise=1
let im_trip = im_top * (t_master - 10e-6) / 200e-6
let master_trip_pct = 100 * (1 - im_trip / op1.core_a)
echo "master_trip_pct = $&master_trip_pct"

* FILTER DETECTOR
* VGF - VGM when the bypass starts to close
alterparam im_on=0
alterparam if_on=1
reset
tran 0.2u 220u 0 1u
let gap = v(xdut.vgf) - v(xdut.vgm)
meas tran t_filter when v(xdut.byp)=$&op1.vhalf rise=1
meas tran gap_trip find gap at=t_filter
let window_mv = 1000 * gap_trip
echo "window_mv = $&window_mv"

* FILTER DETECTOR, LOW SIDE
* VGM - VGF when the bypass starts to close
alterparam if_on=0
alterparam il_on=1
reset
tran 0.2u 220u 0 1u
let gap = v(xdut.vgm) - v(xdut.vgf)
let t_low = -1
meas tran t_low when v(xdut.byp)=$&op1.vhalf rise=1
if t_low < 0
  echo "no low-side trip point: the bypass never closed"
  quit 1
end
meas tran gap_low find gap at=t_low
let window_low_mv = 1000 * gap_low
echo "window_low_mv = $&window_low_mv"
.endc
