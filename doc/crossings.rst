Crossed corners
===============

The three corners of the specification move process, passives, supply and temperature together.
We ran each block's shortest bench once more at the crossings that the specification's ranges
allow, outside CI, on the final sizes. The configuration is ``sweeps/crossings.toml``, which
includes the locked limits and adds ten corners, all at 1.62 V. Each row's own temperatures and
supplies then take it to the other temperature and to 1.98 V where the row asks for them.

Run: ``make crossings`` on 2026-12-22, schematic (the drawn blocks are not extracted in this
configuration). The log is ``build/crossings/crossings.log``.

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
ss_cold_rclow       -0.11 to +0.69   100.0       7.3        0.05       53.6        0.468
ff_hot_lv_rchigh    +0.57 to +1.52   99.998      9.7        0.04       26.1        0.463
sf_cold_rchigh      +0.81 to +2.37   99.995      10.3       0.05       25.8        0.464
sf_cold_rclow       +0.36 to +1.02   100.0       7.5        0.04       43.2        0.468
sf_hot_rchigh       +0.81 to +2.37   99.995      10.3       0.05       32.2        0.464
sf_hot_rclow        +0.36 to +1.02   100.0       7.5        0.04       24.3        0.468
fs_cold_rchigh      +0.14 to +1.13   100.0       9.5        0.04       30.1        0.463
fs_cold_rclow       -1.25 to -0.62   100.0       6.8        0.05       47.6        0.467
fs_hot_rchigh       +0.14 to +1.13   100.0       9.5        0.04       37.4        0.463
fs_hot_rclow        -1.25 to -0.62   100.0       6.8        0.05       37.7        0.467
==================  ===============  ==========  =========  =========  ==========  =========

Every row that applies is met at every crossing. The two rows restricted to tt
(``gmr_typical`` and ``output_typical``) are printed by the bench at these corners too and read
outside their limits there (up to 2.2% and 32%), which is expected. They hold only at typical.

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

The corner that binds gm times R, fs at -20 C with res and cap high, is kept as the fourth corner
of ``signoff/bias.toml``.
