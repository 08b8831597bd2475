Datasheet curves
================

The datasheet's curves are drawn by ``tools/datasheet_plots.py`` from four ``signoff sim`` runs.
``make datasheet-runs`` writes the runs into ``build/datasheet/`` and ``make datasheet-plots`` draws
``doc/ds_*.png`` from them. Each picture names its netlist at its foot, taken from the netlists that
the run kept.

Run: ``make datasheet-runs datasheet-plots JOBS=4`` on 2026-12-22. In every run bias_core,
bias_startup, bias_filter and bias_mirror are extracted from their layouts, as in
``signoff/bias.toml``. ``make datasheet-runs`` also runs every bench at tt, 27 C, 1.8 V into
``build/datasheet/every_bench`` for the datasheet's typical column. The supply rejection, ramp,
dip and chatter benches joined that list after the make run, and the last command of the recipe
was then run once more with the longer list and ``-j 6``.

.. code-block:: sh

   signoff sim signoff/bias.toml main --at temp=-20,0,27,60,85 -j 2 --out build/datasheet/main_temp
   signoff sim signoff/bias.toml main --corner tt --at temp=27 --at vdd=1.62,1.71,1.8,1.89,1.98 \
       -j 2 --out build/datasheet/main_vdd
   signoff sim signoff/bias.toml noise startup_fast startup_slow --corner tt --at temp=27 \
       -j 2 --out build/datasheet/typical
   signoff sim signoff/bias.toml mismatch --corner tt --samples 300 -j 2 --out build/datasheet/mismatch

=========================  ==========  ==================================================
Picture                    Run         Points
=========================  ==========  ==================================================
ds_gmr_temperature.png     main_temp   tt, ss, ff, fs, sf at their own supply, five temperatures
ds_iout_temperature.png    main_temp   tt, ss, ff, fs, sf at their own supply, five temperatures
ds_iout_supply.png         main_vdd    tt, 27 C, five supplies
ds_noise.png               typical     tt, 1.8 V, 27 C (noise and startup_fast benches)
ds_startup.png             typical     tt, 1.8 V, 27 C (startup_fast and startup_slow)
ds_mismatch.png            mismatch    tt, 300 fixed-seed samples
=========================  ==========  ==================================================

Notes on the runs
-----------------

- ``--at temp`` replaces the rows' own temperatures, but the rows that list supplies still run at
  1.62 V and 1.98 V, and rows without ``at`` run at the corner's own supply. The temperature run
  therefore holds every corner at 1.62 V and 1.98 V, and tt at 1.8 V as well. The script takes each
  corner at the supply that ``signoff/bias.toml`` gives it.
- The temperature run exits 1, because ``output_typical`` holds at typical only and is printed for
  tt at the other temperatures. The recipe ignores that status. The script fails on any point, log
  or figure that it needs and does not find.
- gm times RS and the output current are those of output 1. Without mismatch the four outputs read
  the same.

Notes on the pictures
---------------------

- The marked filter pole is 1 / (2 pi tau), with tau = 116.3 us as measured by the start-up bench
  (``rf_c_us``), which gives 1.37 kHz. CF alone, at the kit's 2 fF/um2, would give tau = 31 us.
  We take the rest to be the gates of the sixteen output units on VGF (7,680 um2 of gate), but
  have not measured it separately.
- The script integrates the spectrum of output 1 and requires it to agree with the bench's
  ``iout_rms_na`` within 2%. The bench reads 6.41 nA rms from 1 kHz to 10 MHz.
- The 1 us ramp panel shows the first 50 us of a 560 us run. After 50 us the outputs stay within
  0.05% of their final value.
- The settling time is counted from the moment the source reaches 1.62 V, as in ``benches/settle.py``.
  On the 1 ms ramp the outputs are already inside the 10% band then, so it reads 0 us.
- The mismatch run draws the same samples as ``make mismatch-wide`` (``doc/mismatch.rst``, every
  block extracted).

Not run
-------

Noise and start-up are drawn at tt, 27 C only, and the supply sweep at tt only. The worst values
at every corner are in the README's results table. No curve is measured on silicon.
