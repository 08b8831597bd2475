Mismatch: output-to-output difference and replica gm times RS, one sample a run

* MISMATCH
* the kit's per-device mismatch; signoff gives each sample its own fixed seed
.param mc_mm_switch=1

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
if filter_gap > 1e-3
  echo "no mismatch figures: a false operating point, VGF - VGM = $&filter_gap V"
  quit 1
end
let rs = v(xdut.xcore.nrs) / i(vsink)

* OUTPUT TO OUTPUT
* (I1 - I2) over their mean, signed, one value a sample, as the mismatch row takes it. I3 - I4 is
* printed for reading only
let i1 = i(vr1)
let i2 = i(vr2)
let i3 = i(vr3)
let i4 = i(vr4)
let delta_pct = 200 * (i1 - i2) / (i1 + i2)
let delta34_pct = 200 * (i3 - i4) / (i3 + i4)
let iout1_ua = 1e6 * i1

* GM TIMES RS
* output 1's replica, one value a sample; core, master and slave mismatch all move it, while
* the core and master part moves all four outputs together and leaves delta_pct untouched
ac lin 1 1k 1k
let gm1 = real(i(vr1) / v(x1)) + real(i(vr1) / (v(t1) - v(x1)))
let gmr1 = gm1 * op1.rs
let gmr_dev_pct = 100 * (gmr1 / gmr_typ - 1)

let delta_pct = op1.delta_pct
let delta34_pct = op1.delta34_pct
let iout1_ua = op1.iout1_ua
echo "delta_pct = $&delta_pct"
echo "delta34_pct = $&delta34_pct"
echo "gmr_dev_pct = $&gmr_dev_pct"
echo "iout1_ua = $&iout1_ua"
.endc
