Error budget against 6.1 ENOB
=============================

The bias generator reaches the channel's resolution in two ways. Its gm R spread moves the input
pair's transimpedance, 1/(gm_n + gm_p), and the channel must keep its largest transimpedance
inside the modulator's input range. Its output current noise flows into the input pair exactly as
the signal current does, so it is an input-referred current noise, one for one. We refer both to
the channel's input, set them beside the quantisation noise of an ideal modulator and compute the
ENOB that is left, with its margin to the specification's 6.1 ENOB. ``tools/error_budget.py``
does this from one run folder of ``signoff sim``.

Method
------

A gm R deviation d (a fraction) gives a transimpedance error of 1/(1 + d) - 1. For a die we add
the worst corner to the mismatch spread in the same direction, as the die budget of
``doc/design_review.rst`` does: the highest gm R over every corner, temperature and supply of the
main bench plus the mismatch mean plus three sigma, and the lowest less the mean minus three
sigma. Sigma is the sample sigma over the mismatch bench's 30 samples, as the ``gmr_mismatch`` row
takes it. The gain is set for the largest transimpedance, Zmax at the lowest gm R, so at the
smallest transimpedance a full-scale signal spans only Zmin/Zmax of the modulator's range. We
count that as a loss of log2(Zmax/Zmin) bits.

The noise bench writes the density of each output's current noise from 1 kHz to 10 MHz at every
corner and temperature. We integrate the density squared over the band, 1 kHz to 100 kHz, and
over 9.9 to 10 MHz, which the modulator's 10 MHz sampling folds into the band. The density is
interpolated on a log-log grid between the bench's points (20 a decade). The budget takes the
output, corner and temperature with the most in-band power and keeps its direct and folded parts
apart. These densities are an estimate from .noise, not from a transient noise run.

The modulator is the specification's: second order, 1-bit, NTF (1 - z^-1)^2, 10 MHz clock and an
oversampling ratio of 50. Its in-band quantisation noise is the white Delta^2/12, spread over
half the clock and shaped by |1 - z^-1|^4, integrated over the band with scipy. The usual
closed form, Delta^2/12 pi^4/(5 OSR^5), takes sin(x) as x and reads 0.05% higher. The
quantiser's two levels sit at plus and minus the reference, so Delta is twice the reference and
a full-scale sine has the reference as its peak. The textbook N-bit formula at N = 1 takes the
peak as Delta and reads 6 dB higher (79.8 dB against 73.8 dB at full scale and OSR 50). The
signal is a sine at the largest stable input, and ENOB = (SNDR - 1.76)/6.02 with no distortion
term, so SNDR is the SNR here.

Channel figures
---------------

We take the full scale from "MexSIC, a Data Acquisition Channel for SiPMs" (IEEE Transactions on
Nuclear Science, 2025). Its high-gain path (48 dB) has a transresistance of 13.3 kOhm, and its
low-gain path (21 dB) 610 Ohm (section III-A, "Transimpedance Amplifier"). Its modulator takes a
peak input of at most -6 dB of VDD/2, 0.501 x 0.9 V = 0.451 V (section IV-A, "Measurements and
Discussion"). The high-gain path therefore reaches the largest stable input at
0.451 V / 13.3 kOhm = 33.9 uA peak, the smallest full scale that the paper supports and the most
demanding for a bias noise fixed in amperes. The low-gain path reaches it at 740 uA. The paper's
input range of 20 uA to 20 mA spans both gains, and its 20 uA is the lower end of that range, not
a full scale.

=====================================  ======================  =====================
Quantity                               Specification (budget)  Paper
=====================================  ======================  =====================
Modulator clock                        10 MHz                  1 GHz
Oversampling ratio                     50                      50
Signal band                            100 kHz                 10 MHz
ENOB                                   6.1                     6.1
=====================================  ======================  =====================

The budget uses the specification's modulator. The paper names its NTF's rejection, limited to
-73 dB by the OTAs' finite gain and loading, as a cause of lost ENOB (section III-A, "Sigma-Delta
Modulator"), so its 6.1 ENOB is not that of ideal quantisation.

Run
---

The inputs come from one run on 2026-12-22::

    signoff sim signoff/bias.toml main noise mismatch --samples 30 -j 2 --out build/work/budget/run1
    python3 tools/error_budget.py build/work/budget/run1

bias_core, bias_startup, bias_master and bias_filter were simulated from their extracted layouts
and the four slaves from their schematics. The main bench ran at the four corners of
``signoff/bias.toml`` (tt, ss, ff, fs), each at -20 and 85 C and at 1.62 and 1.98 V. The noise
bench ran at the same corners at -20 and 85 C, and the mismatch bench ran 30 fixed-seed samples at
tt. ``make budget`` runs the same two commands into ``build/budget/``.

Transimpedance spread
---------------------

=============================  =====================  =====================  ======================
Term                           gm R                   Transimpedance error   Where
=============================  =====================  =====================  ======================
worst corner, high             +2.139%                                       ss, 85 C, 1.98 V
worst corner, low              -0.881%                                       fs, -20 C, 1.62 V
mismatch, mean plus 3 sigma    +3.723%                                       tt, 30 samples
mismatch, mean less 3 sigma    -3.549%                                       tt, 30 samples
die, high                      +5.861%                -5.537%
die, low                       -4.430%                +4.636%
range loss                                            0.148 bits
=============================  =====================  =====================  ======================

The crossed corners and the 300-sample mismatch run widen this a little. With +2.37% at sf and
-1.25% at fs, res and cap low (``doc/crossings.rst``, schematic) and -4.00 to +3.68% of mismatch
(``doc/mismatch.rst``, extracted), a die spans -5.25 to +6.05% and the range loss is 0.163 bits.
We computed this with the same formula and have not run it through the tool.

Budget
------

All figures are referred to the channel's input.

==========================================  ==============  ==================
Term                                        Value           Where
==========================================  ==============  ==================
signal, sine at the largest stable input    23.98 uA rms    33.92 uA peak
quantisation noise                          9.753 nA rms
bias noise, 1 kHz to 100 kHz                2.674 nA rms    ff, 85 C
bias noise, folded from 9.9 to 10 MHz       0.707 nA rms    ff, 85 C
total noise                                 10.14 nA rms
SNR                                         67.48 dB
ENOB                                        10.92 bits
range loss                                  0.148 bits
ENOB less range loss                        10.77 bits
margin to 6.1 ENOB                          +4.67 bits
==========================================  ==============  ==================

Without mismatch the four outputs have the same spectrum at every corner, and ff at 85 C is the
noisiest.
The bias noise over 1 kHz to 10 MHz from the same spectrum integrates to 7.571 nA rms, which
agrees with the 7.5709 nA that the noise bench prints. An ideal modulator leaves a wide margin,
but the specification's modulator is expected to sit near its own 6.1 ENOB, as the paper's did.

Bias at the 6.1 ENOB level
--------------------------

A designer will ask what the bias costs a modulator that sits exactly at 6.1 ENOB. We set the
modulator's own noise to the level that gives 6.1 ENOB at the same signal (38.48 dB SNDR,
285.6 nA rms at the input), add the bias noise and subtract the range loss.

================================  ==============
Term                              ENOB lost
================================  ==============
bias noise, direct and folded     0.00007 bits
range loss                        0.148 bits
all of the bias                   0.148 bits
================================  ==============

The bias noise is 40 dB below that modulator's noise, and almost all that the bias takes is the
range it gives up to gm R spread. With a 20 uA peak full scale instead (``--full-scale-ua 20``),
the bias noise costs 0.0002 bits and the margin of the ideal modulator is +4.57 bits.

Not included
------------

- Noise below 1 kHz, where the noise bench starts. The flicker noise of the core and the slaves
  and RF's thermal noise below the filter corner are not covered.
- Noise above 10 MHz, where the noise bench stops. The band from 10 to 10.1 MHz, which folds in as
  well as 9.9 to 10 MHz does, and the images round higher multiples of the clock are not counted.
  The density is flat at 2.24 pA/sqrt(Hz) near 10 MHz at ff, 85 C, so each such band would add
  about 0.71 nA rms if it stayed flat. We have not simulated above 10 MHz.
- The folding assumes that the modulator samples its input at the clock. A continuous-time loop
  filter would attenuate the folded part, which the budget keeps in full.
- The channel's own noise: the input pair, the TIA and the modulator's circuits.
- Distortion, and the modulator's non-ideal NTF. The paper's modulator is a different design at a
  different clock and band.
- Every noise figure is a .noise estimate, with RF's thermal noise added by the bench.
