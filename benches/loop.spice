Beta-multiplier loop gain at the operating point

* SUPPLY
VSUP vsrc 0 {vdd}
RSUP vsrc VDD 10

* GENERATOR AND REPLICA LOADS
.include loaded_generator.inc
.include op_start.inc

* TEST CURRENT
* VSINK reads i_s, the part of the test current that comes back around the loop into SINK; i_x is
* drawn out of VBP. Injected into VBP instead, the same formula reads far above 1 for a stable loop
IX VBP 0 dc 0 ac 1

.control
* OPERATING POINT
op
let filter_gap = abs(v(xdut.vgf) - v(xdut.vgm))
if filter_gap > 1e-3
  echo "no loop figures: a false operating point, VGF - VGM = $&filter_gap V"
  quit 1
end

* RETURN RATIO
* T = i_s / (i_s + i_x), swept from 10 Hz to 1 GHz. The loop is positive feedback and holds its
* operating point only while T stays below 1, so the figure is the peak of |T| over the sweep
ac dec 20 10 1g
let loop_t = i(vsink) / (i(vsink) + 1)
let gain = vecmax(mag(loop_t))
let gain_10hz = real(loop_t[0])
echo "gain = $&gain"
echo "gain_10hz = $&gain_10hz"
.endc
