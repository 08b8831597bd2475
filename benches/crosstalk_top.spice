Crosstalk between channels on the drawn macro: a SiPM-like pulse into each channel's input node in turn

* Gear integration, because trapezoidal integration rang falsely on fast current edges read
* through the 0 V probes
.options method=gear

* SUPPLY
VSUP vsrc 0 dc {vdd}
RSUP vsrc VDD 10

* MACRO AND REPLICA LOADS
* the macro extracted whole, so the output wires to its edge and their shields take part
.include replica_pair.spice
XDUT VDD 0 ENA IOUT1 IOUT2 IOUT3 IOUT4 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 bias_top
XENA 0 0 0 VDD VDD ENA sky130_fd_sc_hd__inv_1

* TRIM
* code 32, the register's reset value, from six kit inverters on the macro's supply: an inverter
* whose input is tied to VDD drives its bit low
XTR0 VDD 0 0 VDD VDD TRIM0 sky130_fd_sc_hd__inv_1
XTR1 VDD 0 0 VDD VDD TRIM1 sky130_fd_sc_hd__inv_1
XTR2 VDD 0 0 VDD VDD TRIM2 sky130_fd_sc_hd__inv_1
XTR3 VDD 0 0 VDD VDD TRIM3 sky130_fd_sc_hd__inv_1
XTR4 VDD 0 0 VDD VDD TRIM4 sky130_fd_sc_hd__inv_1
XTR5 0 0 0 VDD VDD TRIM5 sky130_fd_sc_hd__inv_1

* REFERENCE LOAD
* IREF into 200 fF of wire and an NMOS diode, as in the main bench of the macro. Its probe is VIREF,
* so that IREF is read and judged as a fifth output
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

* OPERATING POINT START
* as in the main bench of the macro
.nodeset v(xdut.xopen.vbn)=0.43 v(xdut.xopen.xcore.vnc)=0.66 v(xdut.vbp)={vdd-0.68}
+ v(xdut.xopen.vcp)={vdd-0.79} v(xdut.xopen.vgm)={vdd-1.1} v(xdut.xopen.vgf)={vdd-1.1}
+ v(xdut.xopen.byp)=0 v(xdut.xopen.bypb)={vdd}

* PULSES
.include pulses.inc

.save i(vr1) i(vr2) i(vr3) i(vr4) i(viref) v(t1) v(t2) v(t3) v(t4) v(xdut.xopen.vgf) v(xdut.xopen.vgm)

.control
set wr_singlescale
set wr_vecnames

op
let filter_gap = abs(v(xdut.xopen.vgf) - v(xdut.xopen.vgm))
if filter_gap > 1e-3
  echo "no crosstalk figures: a false operating point, VGF - VGM = $&filter_gap V"
  quit 1
end

* PULSE SCHEDULE
* channel, sign and start of each pulse, in the order of the sources in pulses.inc
let start = first
echo "peak_a = $&peak" > pulses.txt
foreach channel 1 2 3 4
  echo "pulse = $channel 1 $&start" >> pulses.txt
  let start = start + gap
  echo "pulse = $channel -1 $&start" >> pulses.txt
  let start = start + gap
end

* The 1 ns step limit holds each 5 ns edge to at least five points
tran 1n $&start 0 1n
wrdata crosstalk.dat i(vr1) i(vr2) i(vr3) i(vr4) i(viref) v(t1) v(t2) v(t3) v(t4)
.endc
