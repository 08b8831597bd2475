Main figures: replica gm times RS and output currents

* SUPPLY
* 10 ohm source impedance for the pad, bond wire and supply rail
VSUP vsrc 0 {vdd}
RSUP vsrc VDD 10

* GENERATOR AND REPLICA LOADS
.include loaded_generator.inc
.include op_start.inc
.include typical.inc

* TEST CURRENTS
* 1 uA at 1 kHz into each replica's top node, for gm_n + gm_p
IAC1 0 IOUT1 dc 0 ac 1u
IAC2 0 IOUT2 dc 0 ac 1u
IAC3 0 IOUT3 dc 0 ac 1u
IAC4 0 IOUT4 dc 0 ac 1u

.control
op
let filter_gap = abs(v(xdut.vgf) - v(xdut.vgm))
let rs = v(xdut.xcore.nrs) / i(vsink)
let iout = vector(4)
let iout[0] = i(vr1)
let iout[1] = i(vr2)
let iout[2] = i(vr3)
let iout[3] = i(vr4)
let err = 100 * abs(iout / 20e-6 - 1)
let iout_error_pct = vecmax(err)
let top = vector(4)
let top[0] = v(t1)
let top[1] = v(t2)
let top[2] = v(t3)
let top[3] = v(t4)
let replica_top_v = vecmax(top)
let rs_ohm = rs

if filter_gap > 1e-3
  echo "no main figures: a false operating point, VGF - VGM = $&filter_gap V"
  quit 1
end

ac lin 1 1k 1k
foreach out 1 2 3 4
  let gmn = real(i(vr{$out}) / v(x{$out}))
  let gmp = real(i(vr{$out}) / (v(t{$out}) - v(x{$out})))
  let gmr = (gmn + gmp) * op1.rs_ohm
  let gmn_r = gmn * op1.rs_ohm
  let gmp_r = gmp * op1.rs_ohm
  let dev = 100 * (gmr / gmr_typ - 1)
  echo "gmr = $&gmr"
  echo "gmn_r = $&gmn_r"
  echo "gmp_r = $&gmp_r"
  echo "gmr_dev_pct = $&dev"
end
let iout_error_pct = op1.iout_error_pct
let replica_top_v = op1.replica_top_v
let rs_ohm = op1.rs_ohm
let iout1 = 1e6 * op1.iout[0]
echo "iout1_ua = $&iout1"
echo "iout_error_pct = $&iout_error_pct"
echo "replica_top_v = $&replica_top_v"
echo "rs_ohm = $&rs_ohm"
.endc
