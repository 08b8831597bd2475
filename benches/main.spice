Main figures: replica gm times RS and output currents

* SUPPLY
* 10 ohm source impedance for the pad, bond wire and supply rail
VSUP vsrc 0 {vdd}
RSUP vsrc VDD 10

* FILTER NODES
* In ngspice's HSPICE mode the first operating point can land on a false solution with VGF below
* ground and VGM above VDD, held by the kit's res_xhigh_po body expression (seen at ff, 85 C).
* A nodeset near the real value keeps the op on the physical solution; the guard below still
* refuses any point where VGF and VGM differ, since no dc current flows in RF
.nodeset v(xdut.vgm)={vdd-1.1} v(xdut.vgf)={vdd-1.1}

* GENERATOR AND REPLICA LOADS
.include loaded_generator.inc

* TEST CURRENTS
* 1 uA at 1 kHz into each replica's top node, for gm_n + gm_p
IAC1 0 IOUT1 dc 0 ac 1u
IAC2 0 IOUT2 dc 0 ac 1u
IAC3 0 IOUT3 dc 0 ac 1u
IAC4 0 IOUT4 dc 0 ac 1u

.control
* typical gm times RS, from signoff sim signoff/bias.toml main --corner tt
let gmr_typ = 7.4223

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
let gm1 = real(i(vr1) / v(x1)) + real(i(vr1) / (v(t1) - v(x1)))
let gm2 = real(i(vr2) / v(x2)) + real(i(vr2) / (v(t2) - v(x2)))
let gm3 = real(i(vr3) / v(x3)) + real(i(vr3) / (v(t3) - v(x3)))
let gm4 = real(i(vr4) / v(x4)) + real(i(vr4) / (v(t4) - v(x4)))
let gmr1 = gm1 * op1.rs_ohm
let gmr2 = gm2 * op1.rs_ohm
let gmr3 = gm3 * op1.rs_ohm
let gmr4 = gm4 * op1.rs_ohm
echo "gmr = $&gmr1"
echo "gmr = $&gmr2"
echo "gmr = $&gmr3"
echo "gmr = $&gmr4"
let dev1 = 100 * (gmr1 / op1.gmr_typ - 1)
let dev2 = 100 * (gmr2 / op1.gmr_typ - 1)
let dev3 = 100 * (gmr3 / op1.gmr_typ - 1)
let dev4 = 100 * (gmr4 / op1.gmr_typ - 1)
echo "gmr_dev_pct = $&dev1"
echo "gmr_dev_pct = $&dev2"
echo "gmr_dev_pct = $&dev3"
echo "gmr_dev_pct = $&dev4"
let iout_error_pct = op1.iout_error_pct
let replica_top_v = op1.replica_top_v
let rs_ohm = op1.rs_ohm
let iout1 = 1e6 * op1.iout[0]
echo "iout1_ua = $&iout1"
echo "iout_error_pct = $&iout_error_pct"
echo "replica_top_v = $&replica_top_v"
echo "rs_ohm = $&rs_ohm"
.endc
