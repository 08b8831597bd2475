Output current per volt of supply ripple

* SUPPLY
* 1 V of ripple behind the 10 ohm pad, bond wire and rail
VSUP vsrc 0 dc {vdd} ac 1
RSUP vsrc VDD 10

* GENERATOR AND REPLICA LOADS
.include loaded_generator.inc
.include op_start.inc

.control
op
let filter_gap = abs(v(xdut.vgf) - v(xdut.vgm))
if filter_gap > 1e-3
  echo "no supply rejection figures: a false operating point, VGF - VGM = $&filter_gap V"
  quit 1
end

* RIPPLE SWEEP
* 20 points a decade from 1 kHz, so 100 kHz, 1 MHz and 10 MHz fall on points 40, 60 and 80
ac dec 20 1k 100meg
let freq = real(frequency)
let marks = vector(4)
let marks[0] = 0
let marks[1] = 40
let marks[2] = 60
let marks[3] = 80
let expected = vector(4)
let expected[0] = 1e3
let expected[1] = 1e5
let expected[2] = 1e6
let expected[3] = 1e7
let off_grid = 0
foreach k 0 1 2 3
  let error = abs(freq[marks[$k]] / expected[$k] - 1)
  let off_grid = off_grid + (error gt 1e-6)
end
if length(freq) < 101 | off_grid > 0
  echo "no supply rejection figures: the sweep missed its marked frequencies"
  quit 1
end

* CURVE
* for the plot made by tools/supply_rejection_plot.py
set wr_singlescale
set wr_vecnames
let curve1 = 1e6 * mag(i(vr1))
let curve2 = 1e6 * mag(i(vr2))
let curve3 = 1e6 * mag(i(vr3))
let curve4 = 1e6 * mag(i(vr4))
wrdata supply_rejection.dat curve1 curve2 curve3 curve4

* PER OUTPUT
* uA per volt of the source; the band to 10 MHz is judged, the peak to 100 MHz is for reading
let in_band = freq le 1.0001e7
foreach out 1 2 3 4
  let ua = 1e6 * mag(i(vr{$out}))
  let at_1k = ua[0]
  let at_100k = ua[40]
  let at_1m = ua[60]
  let at_10m = ua[80]
  let peak = vecmax(ua * in_band)
  let peak_100m = vecmax(ua)
  let peak_at = vecmax(freq * (ua ge peak_100m))
  echo "iout_1k_uav = $&at_1k"
  echo "iout_100k_uav = $&at_100k"
  echo "iout_1m_uav = $&at_1m"
  echo "iout_10m_uav = $&at_10m"
  echo "iout_peak_uav = $&peak"
  echo "iout_peak_100m_uav = $&peak_100m"
  echo "peak_100m_hz = $&peak_at"
end
.endc
