Reference amplifier loop gain, broken at the gate VFB

* SUPPLY
VSUP vsrc 0 {vdd}
RSUP vsrc VDD 10

* GENERATOR AND REPLICA LOADS
.include loaded_generator.inc
.include op_start.inc

* CURRENT INJECTION
IFBL 0 VFB dc 0 ac 0

.control
* OPERATING POINT
op
let filter_gap = abs(v(xdut.vgf) - v(xdut.vgm))
if filter_gap > 1e-3
  echo "no loop figures: a false operating point, VGF - VGM = $&filter_gap V"
  quit 1
end

* LOOP GAIN
* The pair's gate is no open circuit near the crossing: its capacitance against RC's 0.52 Mohm made
* the voltage injection alone read 60 to 80 degrees too much on an earlier cut. T combines a voltage injection (VFBL) and
* a current injection (IFBL) at the same break, T = (Tv Ti - 1) / (Tv + Ti + 2)
alter @vfbl[acmag] = 1
ac dec 40 1 1g
let tv = -v(vx) / v(vfb)
set voltage_plot = $curplot
alter @vfbl[acmag] = 0
alter @ifbl[acmag] = 1
ac dec 40 1 1g
let ti = -i(vfbl) / (1 + i(vfbl))
let loop_t = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop_t)
let loop_deg = 180 / pi * cph(loop_t)
let dc_gain = real(loop_t[0])
if dc_gain < 1
  echo "no loop figures: the loop gain at 1 Hz is $&dc_gain, not above 1"
  quit 1
end

* UNITY GAIN
* both measures start from values that no real loop gives, which a failed measure leaves in place
let unity_hz = -1
let unity_deg = 1e9
meas ac unity_hz when loop_db=0 fall=1
if unity_hz < 0
  echo "no loop figures: the loop gain never falls through 1 below 1 GHz"
  quit 1
end
meas ac unity_deg find loop_deg at=unity_hz
if unity_deg > 1e8
  echo "no loop figures: no phase read at the unity-gain frequency"
  quit 1
end
let phase_margin_deg = 180 + unity_deg
let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"
echo "unity_hz = $&unity_hz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
