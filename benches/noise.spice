Output current noise of the four outputs, 1 kHz to 10 MHz

* go straight to gmin stepping from filter nodes near their operating point, because a Newton
* pass from a poor start overflows the square root in the RF body noise source, and ngspice
* reports an error
.option noopiter
.nodeset v(xdut.vgm)={vdd-1.1} v(xdut.vgf)={vdd-1.1}

* SUPPLY
VSUP vsrc 0 dc {vdd} ac 1
RSUP vsrc VDD 10

* GENERATOR AND REPLICA LOADS
.include loaded_generator.inc

* CURRENT SENSE
* 1 V/A on each probe, so an output noise voltage reads in A/sqrt(Hz)
H1 N1 0 VR1 1
H2 N2 0 VR2 1
H3 N3 0 VR3 1
H4 N4 0 VR4 1

.control
* The kit's xhigh_po body (RF) is a behavioral resistor, silent in .noise unless enable_noisy_r
* is set before the netlist is read. A set here comes too late, so the deck sets it and reads
* itself again (signoff names every deck run.sp), and the analyses run in that second pass
if $?enable_noisy_r

  * OPERATING POINT
  * a false solution, with the RF nodes hundreds of volts apart, prints no figures
  op
  let filter_gap = abs(v(xdut.vgf) - v(xdut.vgm))
  if filter_gap < 1e-3

    * OUTPUT NOISE
    * an estimate from .noise, integrated by ngspice over the swept band. noise_sources.py
    * splits each total by block from the per-device lists
    noise v(n1) vsup dec 20 1k 10meg 1
    let iout_rms_na = 1e9 * onoise_total
    echo "iout_rms_na = $&iout_rms_na"
    print all > noise_iout1.txt

    noise v(n2) vsup dec 20 1k 10meg 1
    let iout_rms_na = 1e9 * onoise_total
    echo "iout_rms_na = $&iout_rms_na"
    print all > noise_iout2.txt

    noise v(n3) vsup dec 20 1k 10meg 1
    let iout_rms_na = 1e9 * onoise_total
    echo "iout_rms_na = $&iout_rms_na"
    print all > noise_iout3.txt

    noise v(n4) vsup dec 20 1k 10meg 1
    let iout_rms_na = 1e9 * onoise_total
    echo "iout_rms_na = $&iout_rms_na"
    print all > noise_iout4.txt
  else
    echo "no noise figures: a false operating point, VGF - VGM = $&filter_gap V"
  end

else
  set enable_noisy_r
  source run.sp
end
.endc
