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
.include pulses.inc

.save i(vr1) i(vr2) i(vr3) i(vr4) i(viref) v(t1) v(t2) v(t3) v(t4) v(xdut.vgf) v(xdut.vgm)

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
wrdata crosstalk.dat i(vr1) i(vr2) i(vr3) i(vr4) i(viref) v(t1) v(t2) v(t3) v(t4)
.endc
