Output current noise of the four outputs, 1 kHz to 10 MHz

* SUPPLY
VSUP vsrc 0 dc {vdd} ac 1
RSUP vsrc VDD 10

* GENERATOR AND REPLICA LOADS
.include loaded_generator.inc
.include op_start.inc

* CURRENT SENSE
* 1 V/A on each probe, so an output noise voltage reads in A/sqrt(Hz)
H1 N1 0 VR1 1
H2 N2 0 VR2 1
H3 N3 0 VR3 1
H4 N4 0 VR4 1

* RF THERMAL NOISE
* The kit's xhigh_po body (RF) is a behavioral resistor, silent in .noise. Its thermal noise is
* added here as a current across RF. RNZ's own thermal noise drives GRF, a 1 S transconductance
* from VGM to VGF, and RNZ is set to 1/RF once RF is measured, so that GRF carries 4kT/RF. Neither
* carries dc current. ngspice's enable_noisy_r would make the body noisy, but set before the
* netlist is read it sent the .op of other benches out of range at ss and fs, -20 C
RNZ nz 0 1
GRF xdut.vgm xdut.vgf nz 0 1

* RF TEST CURRENT
* ac only. At 1 Hz CF and the slave gates take under 0.1% of it, so VGF - VGM reads RF
ITR 0 xdut.vgf dc 0 ac 1

.control
* OPERATING POINT
op
let filter_gap = abs(v(xdut.vgf) - v(xdut.vgm))
if filter_gap > 1e-3
  echo "no noise figures: a false operating point, VGF - VGM = $&filter_gap V"
  quit 1
end

* RF
ac lin 1 1 1
let rf_ohm = real(v(xdut.vgf) - v(xdut.vgm))
let rnz_ohm = 1 / rf_ohm
alter rnz = $&rnz_ohm
let rf_mohm = 1e-6 * rf_ohm
echo "rf_mohm = $&rf_mohm"

* OUTPUT NOISE
* an estimate from .noise, integrated by ngspice over the swept band. noise_sources.py splits
* each total by block from the per-device lists
foreach out 1 2 3 4
  noise v(n{$out}) vsup dec 20 1k 10meg 1
  let iout_rms_na = 1e9 * onoise_total
  echo "iout_rms_na = $&iout_rms_na"
  print all > noise_iout{$out}.txt

  * density in A/sqrt(Hz), for the error budget
  let spectrum_index = 2 * $out - 1
  setplot noise$&spectrum_index
  wrdata noise_spectrum{$out}.txt onoise_spectrum
end

* WIDE SPECTRUM
* 1 Hz to 2 GHz, written for the error budget only, which folds the clock's images up to the
* channel's bandwidth. Nothing from this sweep is printed, so the row stays 1 kHz to 10 MHz
foreach out 1 2 3 4
  noise v(n{$out}) vsup dec 20 1 2g
  let spectrum_index = 2 * $out + 7
  setplot noise$&spectrum_index
  wrdata noise_wide{$out}.txt onoise_spectrum
end
.endc
