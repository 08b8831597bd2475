Error budget against 6.1 ENOB
=============================

The bias costs a channel at 6.1 ENOB 0.574 bits. Almost all of it is range: the input pair's
transimpedance, 1/(gm_n + gm_p), spans 1061 to 1579 ohm over a die's corners and mismatch, and
the channel must fit its largest transimpedance into the modulator, which gives up 0.573 bits at
the smallest. The bias noise costs 0.0009 bits. These figures come from the run below, with every
block extracted.

================================================  ==============  ==========================
Term at 6.1 ENOB                                  ENOB lost       Where
================================================  ==============  ==========================
transimpedance range, log2(Zmax/Zmin)             0.573 bits      fs, 85 C and ff, -20 C
bias noise, 1 Hz to 100 kHz and folded images     0.0009 bits     ff, 85 C, output 2
all of the bias                                   0.574 bits
================================================  ==============  ==========================

``tools/error_budget.py`` computes the budget from one run folder of ``signoff sim``.

Transimpedance
--------------

The core holds gm times RS, so the input pair's transimpedance in ohms follows RS, and RS is a
res_high_po resistor that moves with the resistor corner and with temperature. Whether this
range is lost depends on what sets the channel's full scale. "MexSIC, a Data Acquisition Channel
for SiPMs" (section III-A, Transimpedance Amplifier) gives the transresistance as 1/gm of the
input pair times a gm ratio, then (gm R_L)^n of the voltage amplifier stages and an output
buffer gain. It does not say what kind of resistor R_L is, nor which bias sets the stages' gm, so
it gives no ground to assume that the later stages cancel RS. We therefore carry the
transimpedance in ohms. If a channel sets its full scale from a res_high_po resistor matched to
RS, only gm R moves, and the loss drops to 0.141 bits (below).

The main bench prints rs_ohm and gm R for each output, so each point gives 1/(gm_n + gm_p) =
RS / (gm R) directly. For a die we take the highest and lowest over every corner, temperature and
supply of the main bench, and move each outwards by the mismatch spread (mean plus or minus three
sample sigmas) of the main bench's 30 fixed-seed samples at tt. Those samples carry the mismatch of
RS as well as that of the pair and the core. The gain is set for the largest transimpedance, so
the smallest one uses Zmin/Zmax of the modulator's range, a loss of log2(Zmax/Zmin).

=============================  ================  ==========================
Term                           Transimpedance    Where
=============================  ================  ==========================
typical                        1309.7 ohm        tt, 27 C, 1.8 V
worst corner, high             1519.6 ohm        fs, 85 C, 1.62 V
worst corner, low              1102.8 ohm        ff, -20 C, 1.98 V
mismatch, mean plus 3 sigma    +3.89%            tt, 30 samples
mismatch, mean less 3 sigma    -3.78%            tt, 30 samples
die, high                      1578.6 ohm        +20.5% of typical
die, low                       1061.1 ohm        -19.0% of typical
range loss                     0.573 bits
=============================  ================  ==========================

In the same run RS reads 4029 ohm at ff, -20 C and 5590 ohm at fs and sf, 85 C, -15.5% and
+17.2% of its 4770 ohm at tt, 27 C. The corners alone give 0.463 bits.

With a full scale that follows res_high_po, the gm R deviation d alone moves the transimpedance,
by 1/(1 + d) - 1. We add the worst corner of the ``gmr_spread`` row to the mismatch spread of the
mismatch bench in the same direction, as the die budget in ``doc/design_review.rst`` does.

=============================  ==============  ======================  ======================
Term                           gm R            Transimpedance error    Where
=============================  ==============  ======================  ======================
worst corner, high             +2.333%                                 sf, 85 C, 1.98 V
worst corner, low              -0.706%                                 ff, 85 C, 1.62 V
mismatch, mean plus 3 sigma    +3.014%                                 tt, 30 samples
mismatch, mean less 3 sigma    -3.783%                                 tt, 30 samples
die, high                      +5.347%         -5.076%
die, low                       -4.488%         +4.699%
range loss                                     0.141 bits
=============================  ==============  ======================  ======================

Bias noise
----------

The output noise current flows into the input pair exactly as the signal does, so it is an
input-referred current noise, one for one. The noise bench writes each output's density twice:
from 1 kHz to 10 MHz for the ``noise`` row, and from 1 Hz to 2 GHz (20 points a decade) for this
budget. The budget checks that the wide spectrum integrates over 1 kHz to 10 MHz to within 2% of
the figure the row printed for the same output, so a spectrum from the wrong sweep or output
cannot pass.

The band is read from 1 Hz, below the 1.34 Hz lower cutoff of the paper's high-gain path
(section III-A). Sampling at the 10 MHz clock folds the 100 kHz on either side of every multiple
of the clock into the band. We fold every such image up to the channel's bandwidth, with the
density interpolated on a log-log grid between the bench's points. The specification gives no
bandwidth for the channel, so we take 1.57 GHz, the upper cutoff of the paper's high-gain path
(section III-A) and the widest that the paper states. This is an upper bound. The paper notes
that the cutoff can be set to 10 MHz at the cost of input range, and the input pair's own
capacitance on 1/(gm_n + gm_p) will cut it lower still. We have not simulated the channel's
response. Above 100 kHz the density falls only slowly, from 2.7 pA/sqrt(Hz) at 100 kHz to 1.6
pA/sqrt(Hz) at 1 GHz at ff, 85 C (1.2 pA/sqrt(Hz) at 1 GHz at ss, -20 C), so the folded part
grows nearly with the square root of the bandwidth. The budget takes the output, corner
and temperature with the most in-band power.

=========================================  ==============  ======================
Term                                       Noise           Where
=========================================  ==============  ======================
1 Hz to 100 kHz                            3.48 nA rms     ff, 85 C, output 2
157 images folded, up to 1.57 GHz          9.35 nA rms     ff, 85 C, output 2
in band                                    9.98 nA rms     ff, 85 C, output 2
in band, images up to 100 MHz              4.42 nA rms     ff, 85 C, output 1
in band, images up to 10 MHz               3.55 nA rms     ff, 85 C, output 1
=========================================  ==============  ======================

A modulator at 6.1 ENOB has 285.6 nA rms of its own noise at the input (38.48 dB SNDR at the
signal below), so 9.98 nA costs 10 log10(1 + (9.98 / 285.6)^2) / 6.02 = 0.0009 bits. With images
up to 100 MHz only it costs 0.0002 bits. The densities are a .noise estimate, with RF's thermal
noise added by the bench, not a transient noise run.

Channel figures
---------------

The full scale comes from the same paper. Its high-gain path (48 dB) has a transresistance of
13.3 kOhm, and its low-gain path (21 dB) 610 Ohm (section III-A). Its modulator takes a peak input
of at most -6 dB of VDD/2, 0.501 x 0.9 V = 0.451 V (section IV-A, Measurements and Discussion).
The high-gain path reaches that at 0.451 V / 13.3 kOhm = 33.9 uA peak, the smallest full scale
that the paper supports and the most demanding for a bias noise fixed in amperes.

=====================================  ======================  =====================
Quantity                               Specification (budget)  Paper
=====================================  ======================  =====================
Modulator clock                        10 MHz                  1 GHz
Oversampling ratio                     50                      50
Signal band                            100 kHz                 10 MHz
ENOB                                   6.1                     6.1
High-gain path, lower cutoff           1 Hz (taken)            1.34 Hz
High-gain path, upper cutoff           1.57 GHz (taken)        1.57 GHz
=====================================  ======================  =====================

The budget uses the specification's modulator: second order, 1-bit, NTF (1 - z^-1)^2, 10 MHz
clock and an oversampling ratio of 50. To find the cost in bits we set the modulator's own noise
to the level that gives 6.1 ENOB for a sine at the largest stable input, add the bias noise, and
subtract the range loss. ENOB = (SNDR - 1.76)/6.02 throughout.

As context only, an ideal modulator of that kind would reach 9.88 bits after the range loss
(9.75 nA rms of quantisation noise and the bias noise against a 23.98 uA rms sine, 64.70 dB). Its
quantisation noise is the white Delta^2/12 over half the clock, shaped by ``|1 - z^-1|^4`` and
integrated over the band with scipy, with Delta twice the reference. The paper names its NTF's
rejection, limited to -73 dB by the OTAs' finite gain and loading, as a cause of lost ENOB
(section III-A, Sigma-Delta Modulator), so a real modulator sits near its 6.1 ENOB, and the cost
at 6.1 ENOB is the figure that counts.

Run
---

All figures above come from one run on 2026-12-22, with bias_core, bias_startup, bias_filter and
bias_mirror extracted from their layouts::

    signoff sim signoff/bias.toml main noise mismatch --samples 30 -j 2 --out build/work/budget
    python3 tools/error_budget.py build/work/budget
    python3 tools/error_budget.py build/work/budget --bandwidth-mhz 100

The main bench ran at tt (27 C, 1.8 V) and at tt, ss, ff, fs and sf, each at -20 and 85 C and at
1.62 and 1.98 V, with 30 fixed-seed mismatch samples at tt. The noise bench ran at the five
corners at -20 and 85 C, and the mismatch bench ran the same 30 samples. ``make budget`` runs the
same commands into ``build/budget/``, and ``--bandwidth-mhz`` folds up to another bandwidth.

Not included
------------

- The channel's own frequency response. The folding is a brick wall at the stated bandwidth and
  takes the modulator to sample its input. A continuous-time loop filter, as in the paper, would
  attenuate the folded part, which the budget keeps in full.
- The channel's own noise: the input pair, the amplifier stages and the modulator's circuits.
- Distortion, and the modulator's non-ideal NTF.
- The spread of the channel's later gain stages, which belongs to the channel.
