Crossed corners
===============

The three corners of the specification move process, passives, supply and temperature together.
We ran each block's shortest bench once more at the crossings that the specification's ranges
allow, outside CI, on the final sizes. The configuration is ``sweeps/crossings.toml``, which
includes the locked limits and adds ten corners, all at 1.62 V. Each row's own temperatures and
supplies then take it to the other temperature and to 1.98 V where the row asks for them.

Run: ``make crossings`` on 2026-12-22, with bias_core, bias_startup, bias_filter and bias_mirror
extracted from their layouts (the configuration repeats the drawn blocks' ``layout`` keys, and
the first lines of each run's ``cells.spice`` say "extracted by Magic"). The log is
``build/crossings/crossings.log``.

==================  =======  ====  ======  ======
Corner              Process  Temp  R, C    Supply
==================  =======  ====  ======  ======
ss_cold_rclow       ss       -20   low     1.62
ff_hot_lv_rchigh    ff       85    high    1.62
sf_cold_rchigh      sf       -20   high    1.62
sf_cold_rclow       sf       -20   low     1.62
sf_hot_rchigh       sf       85    high    1.62
sf_hot_rclow        sf       85    low     1.62
fs_cold_rchigh      fs       -20   high    1.62
fs_cold_rclow       fs       -20   low     1.62
fs_hot_rchigh       fs       85    high    1.62
fs_hot_rclow        fs       85    low     1.62
==================  =======  ====  ======  ======

Results
-------

gm times R is the range over both temperatures and supplies. The start-up settling time and the
overshoot are the worse of the two temperatures. The saturation margin is judged at the corner's
own temperature and 1.62 V.

==================  ===============  ==========  =========  =========  ==========  =========
Corner              gm R (%)         Zero state  1 us ramp  Overshoot  Saturation  Loop gain
                                     (%)         (us)       (%)        (mV)
==================  ===============  ==========  =========  =========  ==========  =========
ss_cold_rclow       -0.12 to +0.68   100.0       4.99       0.18       53.6        0.469
ff_hot_lv_rchigh    +0.57 to +1.50   100.0       6.67       0.20       26.1        0.465
sf_cold_rchigh      +0.79 to +2.33   100.0       7.16       0.18       25.8        0.464
sf_cold_rclow       +0.35 to +1.01   100.0       5.10       0.18       43.2        0.469
sf_hot_rchigh       +0.79 to +2.33   100.0       7.16       0.18       32.2        0.464
sf_hot_rclow        +0.35 to +1.01   100.0       5.10       0.18       24.3        0.469
fs_cold_rchigh      +0.10 to +1.13   100.0       6.53       0.23       30.1        0.464
fs_cold_rclow       -1.26 to -0.62   100.0       4.65       0.21       47.6        0.469
fs_hot_rchigh       +0.10 to +1.13   100.0       6.53       0.23       37.4        0.464
fs_hot_rclow        -1.26 to -0.62   100.0       4.65       0.21       37.7        0.469
==================  ===============  ==========  =========  =========  ==========  =========

Every row that applies is met at every crossing. The two rows restricted to tt
(``gmr_typical`` and ``output_typical``) are printed by the bench at these corners too and read
outside their limits there, which is expected. They hold only at typical.

The start-up column comes from a true zero (``doc/startup.rst``), so it reads shorter than the
first release's record, whose benches started from the nodesets. The overshoot is higher (0.18 to
0.23% against 0.04 to 0.05%). That record ran on schematics from the nodesets with the first
release's start-up, so the two differ in more than one way, and we have not traced which change
raised it. Both stay far inside the 5% row.

Misses and what we changed
--------------------------

The first pass, with MND (the diode that sets VNC) at W = 0.5 um, missed the saturation row at
four hot crossings. M1C, the cascode on the diode M1, had 81 mV of VDS at sf, 85 C, res and cap
low against the 124 mV of 4 kT/q (-42 mV). The worst margins were -42, -22, -1.3 and -0.03 mV at
sf_hot_rclow, sf_hot_rchigh, ff_hot_lv_rchigh and fs_hot_rclow. VNC must sit high enough for M2
and MS at ss, -20 C and low enough for M1C at 85 C, where VBN is lowest. We swept MND's width
and took W = 0.75 um, which leaves at least 24 mV everywhere above and 35 mV at ss. Two stacked
weak-inversion diodes were also tried. Their VNC falls too fast with temperature and no width
met both ends (``doc/failures.rst``). The table above is the second pass, after the change.

On the schematic the crossings bound gm times R at fs with res and cap high. On the extracted
blocks sf with res and cap high binds it, at +2.33% (85 C, 1.98 V), while fs with res and cap high
reads +0.10 to +1.13%. Both are corners of ``signoff/bias.toml``: fs, res and cap high, 1.62 V,
-20 C is the fourth and sf, res and cap high, 1.62 V, -20 C the fifth.
