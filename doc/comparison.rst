Generator against a resistor-set mirror
=======================================

The channel's input pair is biased today by a resistor-set mirror. A res_high_po resistor from
VDD sets a reference current into a diode-connected NMOS, and PMOS mirrors copy it to the
channels. The current, and with it the pair's gm, then moves with supply, temperature and
process. We built such a mirror as a plain testbench (``benches/resistor_mirror.spice``) and ran
it beside the generator's main bench, on the same replica, the same figure and the same corners.

"MexSIC, a Data Acquisition Channel for SiPMs" (section III-A, Bias Circuits) describes its bias
circuit only in outline. The circuit generates the reference voltages VBP1,2 and VBN1,2 with every
transistor saturated and sized by gm/ID. The references of the modulator and the PLL are loaded
with large MOS capacitors against clock harmonics, and the trigger unit, the modulator and the PLL
each have a bias circuit of their own. The text does not say what sets the current, and the
figure is not in our copy, so the mirror below is a generic resistor-set reference and not a copy
of that circuit. The same section gives the preamplifier's input impedance as
1/(gm_n1 + gm_p1), which is why both designs are judged on gm times R.

The mirror
----------

====================  ====================================================  ==============================
Part                  Devices                                               Sized
====================  ====================================================  ==============================
Reference resistor    four res_high_po W = 1.41 um, L = 152 um in series,   for 20 uA outputs at tt,
                      about 137 kOhm                                        1.8 V, 27 C
Reference NMOS        diode nfet_01v8_lvt W = 160 um, L = 4 um, 16          as the core's M1 (type,
                      fingers, copied 1:1 into the master                   length, density)
Cascode gate          nfet_01v8_lvt W = 10 um, L = 4 um into a              as the core's VCP branch
                      pfet_01v8_lvt diode W = 1 um, L = 4 um
Master                two pfet_01v8 W = 80 um, L = 6 um units and their     as in bias_mirror
                      lvt cascode, 10 uA
Outputs               four such units and a pfet_01v8_lvt W = 40 um,        as in bias_mirror
                      L = 0.5 um cascode each, 20 uA
====================  ====================================================  ==============================

The master and the outputs repeat the generator's, so only the reference differs between the two
designs. The reference reads 9.7 uA at typical, because the NMOS copy into the master has its
drain 0.25 V above the diode's and carries about 3% more. The supply is fed through the same
10 ohm as in the other benches, and each output drives a replica behind a 0 V probe. The mirror
has no gate filter, which does not change an operating point.

gm times R
~~~~~~~~~~

The generator's figure multiplies the replica's (gm_n + gm_p) by RS as read in the core. The
mirror has no RS, so its bench holds a sense copy of it (two res_high_po W = 1.41 um, L = 9.15 um
in series) at the core's 10 uA and multiplies by that. Each design is compared with its own
typical value at tt, 1.8 V, 27 C, which is 3.6488 for the generator (``benches/typical.inc``) and
3.6349 for the mirror (``gmr_typ_mirror`` in its bench). The deviation in the table is the largest
of the four outputs.

Results
-------

Both benches were run on 2026-12-22 with the configuration ``sweeps/comparison.toml``, which
includes ``signoff/bias.toml`` and adds the mirror's bench, so that both see its four corners. The
generator is simulated with the core, start-up, master and filter extracted from their layouts
and the slaves as schematics. The mirror is a schematic. The table was written by
``tools/comparison.py`` from the run logs of the two runs:

.. code-block:: sh

    signoff sim sweeps/comparison.toml main resistor_mirror --corner tt --at temp=27 --at vdd=1.8 \
        -j 2 --out build/work/comparison/typical
    signoff sim sweeps/comparison.toml main resistor_mirror --at temp=-20,85 --at vdd=1.62,1.98 \
        -j 2 --out build/work/comparison/grid
    python3 tools/comparison.py build/work/comparison/typical/spec build/work/comparison/grid/spec

``make comparison`` repeats these steps into ``build/comparison/``. The swept run ends with exit
status 1, because the rows that hold at typical only (``gmr_typical`` and ``output_typical``) are
printed at the swept points too, where they are not meant to hold. The script fails on any point,
bench or figure that is missing.

======  ========  =======  ==================  ===============  =================  ==============
Corner  Temp (C)  VDD (V)  Generator gm R (%)  Mirror gm R (%)  Generator I1 (uA)  Mirror I1 (uA)
======  ========  =======  ==================  ===============  =================  ==============
tt      -20       1.62     +0.41               -7.48            18.46              16.75
tt      -20       1.98     +0.98               +21.07           18.58              22.77
tt      27        1.8      -0.18               +0.00            20.04              20.00
tt      85        1.62     +0.59               -17.49           21.92              17.35
tt      85        1.98     +0.95               +4.84            22.02              22.91
ss      -20       1.62     +0.96               -7.50            16.17              14.61
ss      -20       1.98     +1.63               +22.11           16.29              19.95
ss      85        1.62     +1.73               -16.95           19.22              15.18
ss      85        1.98     +2.14               +6.24            19.31              20.12
ff      -20       1.62     -0.59               -8.22            21.76              19.76
ff      -20       1.98     -0.12               +18.93           21.88              26.73
ff      85        1.62     -0.87               -18.61           25.85              20.39
ff      85        1.98     -0.56               +2.64            25.95              26.83
fs      -20       1.62     -0.88               -8.02            15.87              14.52
fs      -20       1.98     -0.40               +20.82           15.96              19.83
fs      85        1.62     +0.11               -17.64           18.96              15.06
fs      85        1.98     +0.42               +5.02            19.03              19.96
Worst                      +2.14               +22.11           25.95              26.83
======  ========  =======  ==================  ===============  =================  ==============

The generator's worst gm R is +2.14% at ss, 85 C, 1.98 V, and the mirror's is +22.11% at ss,
-20 C, 1.98 V. The output furthest from 20 uA is at ff, 85 C, 1.98 V for both designs.

What the table shows:

- The mirror's gm R spans -18.6 to +22.1%, and eight of its sixteen swept points lie outside the
  12% of the specification. The generator spans -0.88 to +2.14%.
- Supply dominates the mirror. The resistor's drop is VDD less one VGS, so the reference rises by
  about 30% from 1.62 to 1.98 V, and the replica, near gm/ID 15, follows it almost in proportion.
  Over that range the mirror's gm R moves by 21 to 30 points at every corner and temperature.
- At a fixed supply, temperature moves the mirror's gm R by 9 to 16 points between -20 and 85 C.
- Process moves it little. At one temperature and supply the four corners lie within 3.6 points,
  because the sense resistor is of the reference's kind and the current falls as R rises.
- The output currents of the two designs span a similar range (15.9 to 26.0 uA against 14.5 to
  26.8 uA). The generator moves its current with process and temperature so as to hold gm
  times R, while the mirror's follows the supply.

Not run
-------

We did not run noise, start-up, supply current, mismatch or saturation margins for the mirror,
nor a mirror fed from a regulated supply, which would remove its supply term. The mirror has no
layout.
