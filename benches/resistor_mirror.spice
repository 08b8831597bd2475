Resistor-set mirror: replica gm times a res_high_po resistor and output currents

* SUPPLY
* 10 ohm source impedance for the pad, bond wire and supply rail, as in the generator benches
VSUP vsrc 0 {vdd}
RSUP vsrc VDD 10

* TYPICAL GM TIMES R
* replica gm times the sense resistor below at tt, 1.8 V, 27 C, from
* signoff sim sweeps/comparison.toml resistor_mirror --corner tt
.param gmr_typ_mirror=3.6349
.csparam gmr_typ_mirror={gmr_typ_mirror}

* REFERENCE
* about 137 kOhm in four straight res_high_po segments of RS's width, joined in metal, trimmed in
* length for 20 uA outputs at tt, 1.8 V, 27 C. The reference then reads 9.7 uA, because XMNM
* copies it about 3% high
VREF VDD nr0 0
XRR1 nr0 nr1 0 sky130_fd_pr__res_high_po w=1.41 l=152
XRR2 nr1 nr2 0 sky130_fd_pr__res_high_po w=1.41 l=152
XRR3 nr2 nr3 0 sky130_fd_pr__res_high_po w=1.41 l=152
XRR4 nr3 NREF 0 sky130_fd_pr__res_high_po w=1.41 l=152
* diode at the core M1's type, length and density (62.5 nA/um), so the two NMOS sit alike
XMNR NREF NREF 0 0 sky130_fd_pr__nfet_01v8_lvt w=160 l=4 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* NMOS MIRROR
* 1:1 copy into the master, with its drain at VGM, 0.25 V above the diode's at tt
XMNM VGM NREF 0 0 sky130_fd_pr__nfet_01v8_lvt w=160 l=4 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* one sixteenth, 0.625 uA, for the cascode gate line, as the core's VCP branch
XMNC VCP NREF 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CASCODE GATE
* narrow lvt diode sits 0.2 to 0.3 V above a cascode's VSG, the VSD left for the units
XMCP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MASTER
* two output units at 5 uA each and their cascode, as in bias_mirror, so only the reference differs
XMU1 nmu VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMU2 nmu VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMUC1 VGM VCP nmu VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMUC2 VGM VCP nmu VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* OUTPUTS
* four units at 5 uA (pfet_01v8 W=80 L=6) and an output cascode each, as in bias_mirror, 20 uA
XS1U1 ns1 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XS1U2 ns1 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XS1U3 ns1 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XS1U4 ns1 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XS1C IOUT1 VCP ns1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

XS2U1 ns2 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XS2U2 ns2 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XS2U3 ns2 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XS2U4 ns2 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XS2C IOUT2 VCP ns2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

XS3U1 ns3 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XS3U2 ns3 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XS3U3 ns3 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XS3U4 ns3 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XS3C IOUT3 VCP ns3 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

XS4U1 ns4 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XS4U2 ns4 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XS4U3 ns4 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XS4U4 ns4 VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XS4C IOUT4 VCP ns4 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* REPLICA LOADS
.include replica_pair.spice
VR1 IOUT1 T1 0
VR2 IOUT2 T2 0
VR3 IOUT3 T3 0
VR4 IOUT4 T4 0
XR1 T1 X1 0 replica_pair
XR2 T2 X2 0 replica_pair
XR3 T3 X3 0 replica_pair
XR4 T4 X4 0 replica_pair

* SENSE RESISTOR
* the core's RS, two res_high_po W=1.41 L=9.15 in series, at the core's 10 uA. It is no part of
* the mirror and only reads what RS would be at this corner, for the gm times R figure
XRS1 nrs nrs1 0 sky130_fd_pr__res_high_po w=1.41 l=9.15
XRS2 nrs1 0 0 sky130_fd_pr__res_high_po w=1.41 l=9.15
IRS 0 nrs dc 10u

* TEST CURRENTS
* 1 uA at 1 kHz into each replica's top node, for gm_n + gm_p
IAC1 0 IOUT1 dc 0 ac 1u
IAC2 0 IOUT2 dc 0 ac 1u
IAC3 0 IOUT3 dc 0 ac 1u
IAC4 0 IOUT4 dc 0 ac 1u

.control
op
let rs_ohm = v(nrs) / 10e-6
let iref = i(vref)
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

if vecmin(iout) < 1e-6
  echo "no mirror figures: an output carries under 1 uA"
  quit 1
end

ac lin 1 1k 1k
foreach out 1 2 3 4
  let gmn = real(i(vr{$out}) / v(x{$out}))
  let gmp = real(i(vr{$out}) / (v(t{$out}) - v(x{$out})))
  let gmr = (gmn + gmp) * op1.rs_ohm
  let dev = 100 * (gmr / gmr_typ_mirror - 1)
  echo "gmr = $&gmr"
  echo "gmr_dev_pct = $&dev"
end
let iout_error_pct = op1.iout_error_pct
let replica_top_v = op1.replica_top_v
let rs_ohm = op1.rs_ohm
let iref = 1e6 * op1.iref
let iout1 = 1e6 * op1.iout[0]
echo "iout1_ua = $&iout1"
echo "iout_error_pct = $&iout_error_pct"
echo "replica_top_v = $&replica_top_v"
echo "rs_ohm = $&rs_ohm"
echo "iref_ua = $&iref"
.endc
