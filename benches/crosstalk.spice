Crosstalk between channels: a SiPM-like pulse into each channel's input node in turn

* Gear integration, because trapezoidal integration rang falsely on fast current edges read
* through the 0 V probes
.options method=gear

* SUPPLY
VSUP vsrc 0 dc {vdd}
RSUP vsrc VDD 10

* GENERATOR AND REPLICA LOADS
.include loaded_generator.inc
.include op_start.inc

* PULSES
* A 20 uA pulse, linear both ways (5 ns rise, 50 ns fall), into each replica's top node and then
* out of it, channel 1 first, one every 2 us from 1 us. The sensor is a bare current without its
* own capacitance, which would take part of the edge and lower the input node's swing
.param peak=20u rise=5n fall=50n first=1u gap=2u
.csparam peak={peak}
.csparam first={first}
.csparam gap={gap}
.param t1={first} t2={first+2*gap} t3={first+4*gap} t4={first+6*gap}
IP1 0 T1 pwl(0 0 {t1} 0 {t1+rise} {peak} {t1+rise+fall} 0
+ {t1+gap} 0 {t1+gap+rise} {-peak} {t1+gap+rise+fall} 0)
IP2 0 T2 pwl(0 0 {t2} 0 {t2+rise} {peak} {t2+rise+fall} 0
+ {t2+gap} 0 {t2+gap+rise} {-peak} {t2+gap+rise+fall} 0)
IP3 0 T3 pwl(0 0 {t3} 0 {t3+rise} {peak} {t3+rise+fall} 0
+ {t3+gap} 0 {t3+gap+rise} {-peak} {t3+gap+rise+fall} 0)
IP4 0 T4 pwl(0 0 {t4} 0 {t4+rise} {peak} {t4+rise+fall} 0
+ {t4+gap} 0 {t4+gap+rise} {-peak} {t4+gap+rise+fall} 0)

.save i(vr1) i(vr2) i(vr3) i(vr4) v(t1) v(t2) v(t3) v(t4) v(xdut.vgf) v(xdut.vgm)

.control
set wr_singlescale
set wr_vecnames

op
let filter_gap = abs(v(xdut.vgf) - v(xdut.vgm))
if filter_gap > 1e-3
  echo "no crosstalk figures: a false operating point, VGF - VGM = $&filter_gap V"
  quit 1
end

* PULSE SCHEDULE
* channel, sign and start of each pulse, in the order of the sources above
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
wrdata crosstalk.dat i(vr1) i(vr2) i(vr3) i(vr4) v(t1) v(t2) v(t3) v(t4)
.endc
