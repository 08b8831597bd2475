Beta-multiplier loop gain at the operating point

* start the filter nodes near their operating point, because a Newton pass from zero overflows
* the RF body expression at some corners and ngspice reports an error
.nodeset v(xdut.vgm)={vdd-1.1} v(xdut.vgf)={vdd-1.1}

* SUPPLY
VSUP vsrc 0 {vdd}
RSUP vsrc VDD 10

* GENERATOR AND REPLICA LOADS
.include loaded_generator.inc

* TEST CURRENT
* VSINK reads i_s, the part of the test current that comes back around the loop into SINK; i_x is
* drawn out of VBP. Injected into VBP instead, the same formula reads far above 1 for a stable loop
IX VBP 0 dc 0 ac 1

.control
* OPERATING POINT
* a false solution, with the RF nodes hundreds of volts apart, prints no figures
op
let filter_gap = abs(v(xdut.vgf) - v(xdut.vgm))
if filter_gap < 1e-3

  * DC LOOP GAIN
  * T = i_s / (i_s + i_x). At 10 Hz every pole is far above, so T is real, and its real part keeps
  * the sign. The loop is positive feedback, and the operating point holds only for T below 1
  ac lin 1 10 10
  let loop_t = i(vsink) / (i(vsink) + 1)
  let gain = real(loop_t)
  let gain_phase_deg = 180 / pi * cph(loop_t)
  echo "gain = $&gain"
  echo "gain_10hz_phase_deg = $&gain_phase_deg"

  * LOOP GAIN AT 100 KHZ
  ac lin 1 100k 100k
  let loop_t = i(vsink) / (i(vsink) + 1)
  let gain_100k_mag = mag(loop_t)
  echo "gain_100k_mag = $&gain_100k_mag"
else
  echo "no loop figures: a false operating point, VGF - VGM = $&filter_gap V"
end
.endc
