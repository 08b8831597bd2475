Main figures of the drawn macro: replica gm times RS and output currents

* SUPPLY
* 10 ohm source impedance for the pad, bond wire and supply rail
VSUP vsrc 0 {vdd}
RSUP vsrc VDD 10

* MACRO AND REPLICA LOADS
* IOUT1 to IOUT4 each run about 1 mm to a channel (0.2 fF/um), then through a 0 V probe into the
* channel's replica pair
.include replica_pair.spice
.include typical.inc

XDUT VDD 0 ENA IOUT1 IOUT2 IOUT3 IOUT4 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 bias_top

* ENABLE
* held high by a kit inverter on the same supply, its input on ground
XENA 0 0 0 VDD VDD ENA sky130_fd_sc_hd__inv_1

* TRIM
* code 32, the register's reset value, from six kit inverters on the same supply: an inverter whose
* input is tied to VDD drives its bit low
XTR0 VDD 0 0 VDD VDD TRIM0 sky130_fd_sc_hd__inv_1
XTR1 VDD 0 0 VDD VDD TRIM1 sky130_fd_sc_hd__inv_1
XTR2 VDD 0 0 VDD VDD TRIM2 sky130_fd_sc_hd__inv_1
XTR3 VDD 0 0 VDD VDD TRIM3 sky130_fd_sc_hd__inv_1
XTR4 VDD 0 0 VDD VDD TRIM4 sky130_fd_sc_hd__inv_1
XTR5 0 0 0 VDD VDD TRIM5 sky130_fd_sc_hd__inv_1

* REFERENCE LOAD
* IREF runs about 1 mm to its user (200 fF) and into an NMOS diode there, as in the generator's
* benches
CWIR IREF 0 200f
VIREF IREF TIREF 0
XIRL TIREF TIREF 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

CWO1 IOUT1 0 200f
CWO2 IOUT2 0 200f
CWO3 IOUT3 0 200f
CWO4 IOUT4 0 200f

VR1 IOUT1 T1 0
VR2 IOUT2 T2 0
VR3 IOUT3 T3 0
VR4 IOUT4 T4 0
XR1 T1 X1 0 replica_pair
XR2 T2 X2 0 replica_pair
XR3 T3 X3 0 replica_pair
XR4 T4 X4 0 replica_pair

* RS COPY
* RS sits inside the core and has no pin on the macro, so the bench reads an identical
* res_high_po pair instead. It carries the core's branch current, half of an output's
XRC1 rc rc1 0 sky130_fd_pr__res_high_po w=1.41 l=9.15
XRC2 rc1 0 0 sky130_fd_pr__res_high_po w=1.41 l=9.15
FRC 0 rc VR1 0.5

* OPERATING POINT START
* as op_start.inc, on the macro's own net names
.nodeset v(xdut.xopen.vbn)=0.43 v(xdut.xopen.xcore.vnc)=0.66 v(xdut.vbp)={vdd-0.68}
+ v(xdut.xopen.vcp)={vdd-0.79} v(xdut.xopen.vgm)={vdd-1.1} v(xdut.xopen.vgf)={vdd-1.1}
+ v(xdut.xopen.byp)=0 v(xdut.xopen.bypb)={vdd}

* TEST CURRENTS
* 1 uA at 1 kHz into each replica's top node, for gm_n + gm_p
IAC1 0 IOUT1 dc 0 ac 1u
IAC2 0 IOUT2 dc 0 ac 1u
IAC3 0 IOUT3 dc 0 ac 1u
IAC4 0 IOUT4 dc 0 ac 1u

.control
op
let filter_gap = abs(v(xdut.xopen.vgf) - v(xdut.xopen.vgm))
let rs = v(rc) / (0.5 * i(vr1))
let iout = vector(4)
let iout[0] = i(vr1)
let iout[1] = i(vr2)
let iout[2] = i(vr3)
let iout[3] = i(vr4)
let err = 100 * abs(iout / 20e-6 - 1)
let iout_error_pct = vecmax(err)
let rs_ohm = rs
let iref = i(viref)

if filter_gap > 1e-3
  echo "no main figures: a false operating point, VGF - VGM = $&filter_gap V"
  quit 1
end
if iout[0] < 10e-6
  echo "no main figures: output 1 carries $&iout[0] A, so the RS copy has no current"
  quit 1
end

ac lin 1 1k 1k
foreach out 1 2 3 4
  let gmn = real(i(vr{$out}) / v(x{$out}))
  let gmp = real(i(vr{$out}) / (v(t{$out}) - v(x{$out})))
  let gmr = (gmn + gmp) * op1.rs_ohm
  let dev = 100 * (gmr / gmr_typ - 1)
  echo "gmr = $&gmr"
  echo "gmr_dev_pct = $&dev"
end
let iout_error_pct = op1.iout_error_pct
let rs_ohm = op1.rs_ohm
let iout1 = 1e6 * op1.iout[0]
echo "iout1_ua = $&iout1"
echo "iout_error_pct = $&iout_error_pct"
echo "rs_ohm = $&rs_ohm"
let iref_ua = 1e6 * op1.iref
echo "iref_ua = $&iref_ua"
.endc
