Output currents across the supply range, one .op a supply step

* SUPPLY
VSUP vsrc 0 {vdd}
RSUP vsrc VDD 10

* GENERATOR AND REPLICA LOADS
.include loaded_generator.inc
.include op_start.inc

.control
* SUPPLY STEPS
* 1.62 V to 1.98 V in 20 mV steps, one .op each; the plots are op1 to op19
let npoints = 19
foreach vs 1.62 1.64 1.66 1.68 1.70 1.72 1.74 1.76 1.78 1.80 1.82 1.84 1.86 1.88 1.90 1.92 1.94 1.96 1.98
  alter vsup dc = $vs
  op
end

* SPREAD
* of each output over the steps, in % of its mean over the steps. Only junction leakage flows in
* RF, so a step with VGF and VGM more than 0.1 V apart is a false solution, and then the bench
* prints no figures
let filter_gap = 0
foreach out 1 2 3 4
  let sum = 0
  let high = op1.i(vr{$out})
  let low = op1.i(vr{$out})
  foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    let x = op{$n}.i(vr{$out})
    let sum = sum + x
    let high = high + (x - high) * (x gt high)
    let low = low + (x - low) * (x lt low)
    let gap = abs(op{$n}.v(xdut.vgf) - op{$n}.v(xdut.vgm))
    let filter_gap = filter_gap + (gap - filter_gap) * (gap gt filter_gap)
  end
  let change{$out} = 100 * (high - low) / (sum / npoints)
end

if filter_gap < 0.1
  echo "iout_change_pct = $&change1"
  echo "iout_change_pct = $&change2"
  echo "iout_change_pct = $&change3"
  echo "iout_change_pct = $&change4"
  let low_ua = 1e6 * op1.i(vr1)
  let high_ua = 1e6 * op19.i(vr1)
  echo "iout1_at_1v62_ua = $&low_ua"
  echo "iout1_at_1v98_ua = $&high_ua"
else
  echo "no supply figures: a false solution, VGF - VGM up to $&filter_gap V"
end
.endc
