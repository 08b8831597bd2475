Mismatch record
===============

The ``mismatch`` bench draws the kit's device mismatch once a run, with a fixed seed for each
sample. CI runs 30 samples. ``make mismatch-wide`` runs 300 and summarises them with
``tools/mismatch_stats.py``. ``delta_pct`` is (I1 - I2) over their mean, and ``gmr_dev_pct`` is
output 1's replica gm times RS against typical. Sigma is taken over the samples.

Run: ``make mismatch-wide`` on 2026-12-22, at tt, 1.8 V, 27 C, three times as the design moved.
The latest run has the core, start-up, filter and mirror extracted, so the output-to-output figure
now comes from the drawn array. In each run every one of the 300 samples gave a value. The bench
refuses a sample whose operating point is false, and none was refused.

=========================  =======  ======  =======  =========  =========
Netlist                    Figure   Mean %  Sigma %  Mean-3s %  Mean+3s %
=========================  =======  ======  =======  =========  =========
mirror drawn, all extr.    delta    0.009   0.281    -0.833     0.852
mirror drawn, all extr.    gm R     -0.178  1.174    -3.701     3.345
four blocks extracted      delta    0.013   0.304    -0.900     0.926
four blocks extracted      gm R     -0.161  1.280    -4.002     3.680
all schematic              delta    0.009   0.263    -0.780     0.799
all schematic              gm R     -0.247  1.137    -3.658     3.164
=========================  =======  ======  =======  =========  =========

In the second pair the core, start-up, master and filter are extracted from their layouts and the
slaves are schematics, as ``signoff/bias.toml`` then had them. The third pair ran before the
layout keys were added, on the same sizes.

The two runs draw the same distributions, but in a different order, because the extracted
netlists hold one device a finger and so take the random draws in another sequence. The slaves,
which set delta, are schematic in both runs. Their delta differs (0.263% and 0.304%) by more than
the 4% spread that 300 samples give a sigma, while I3 - I4, which the bench also prints, reads
0.269% in both. We take the difference as the sampling of two draw sequences, but we have not
proved it. Both figures are under the 0.35% design point and the 0.5% limit.

On the drawn array every unit finger is a device of its own and draws its own mismatch, so the
latest run takes its draws in yet another order. Its delta of 0.281% lies between the two earlier
figures. The 30-sample run that CI makes, on the drawn mirror, reads 0.265% for delta and -3.78 to
+3.01% for gm R (``signoff run signoff/bias.toml --only spec -j 5``).

Before the resizing of D2 and D3 (``doc/design_review.rst``) the same bench read 1.58% (30 samples) and 1.60% (298 samples) for gm
R, and 0.43% and 0.38% for delta (first cut, schematic).
