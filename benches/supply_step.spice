Output response to a 1 us supply step from 1.62 V to 1.98 V

* SUPPLY
VSUP vsrc 0 dc 1.62 pwl(0 1.62 10u 1.62 11u 1.98)
RSUP vsrc VDD 10

* GENERATOR AND REPLICA LOADS
.include loaded_generator.inc
.include op_start.inc

.save i(vr1) v(xdut.vgf) v(xdut.vgm)

.control
op
let filter_gap = abs(v(xdut.vgf) - v(xdut.vgm))
if filter_gap > 1e-3
  echo "no supply step figures: a false operating point, VGF - VGM = $&filter_gap V"
  quit 1
end
let start = i(vr1)

* STEP
* the filter settles in a few hundred us, so the run is 600 us and the last 100 us must be flat
tran 0.05u 600u 0 0.05u
let time = tran1.time
let current = i(vr1)
let tail = time ge 500u
let final = current[length(current) - 1]
let drift = vecmax(abs(current - final) * tail) / final
if drift > 1e-3
  echo "no supply step figures: the output still moves $&drift of its final value in the last 100 us"
  quit 1
end

* FIGURES
* overshoot above the final value, and the time from the step until the output stays within 1% of it
let after = time ge 10u
let peak = vecmax(current * after)
let overshoot_pct = 100 * (peak - final) / final
let outside = abs(current - final) gt 0.01 * final
let last_out = vecmax(time * outside * after)
let settle_us = abs(1e6 * (last_out - 10u) * (last_out gt 10u))
let change_pct = 100 * (final - op1.start) / op1.start
echo "step_overshoot_pct = $&overshoot_pct"
echo "step_settle_us = $&settle_us"
echo "step_change_pct = $&change_pct"
.endc
