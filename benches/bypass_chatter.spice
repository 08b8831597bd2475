Bypass held open under 10 MHz supply ripple and a 1 us supply step from 1.62 V to 1.98 V

* SUPPLY
* 20 mV of ripple at 10 MHz all through, and the step at 10 us. The .op and the start sit at
* 1.62 V at every corner
.param vstart=1.62 vend=1.98
VSUP vsrc 0 dc {vstart} pwl(0 {vstart} 10u {vstart} 11u {vend})
VRIP vsrc vrip dc 0 sin(0 20m 10meg)
RSUP vrip VDD 10

* GENERATOR AND REPLICA LOADS
.include loaded_generator.inc
.include op_start.inc

.save v(VDD) v(xdut.byp) v(xdut.vgf) v(xdut.vgm)

.control
op
let filter_gap = abs(v(xdut.vgf) - v(xdut.vgm))
if filter_gap > 1e-3
  echo "no chatter figure: a false operating point, VGF - VGM = $&filter_gap V"
  quit 1
end
let byp_op = v(xdut.byp) / v(VDD)
if byp_op > 0.1
  echo "no chatter figure: the bypass is closed at the operating point"
  quit 1
end

* BYP PEAK
* the bypass closes if BYP rises toward the supply at any time in the run
tran 5n 40u 0 10n
let byp_share = v(xdut.byp) / v(VDD)
let byp_peak_pct = 100 * vecmax(byp_share)
echo "byp_peak_pct = $&byp_peak_pct"
.endc
