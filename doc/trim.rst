Reference trim and loop
=======================

bias_iref copies the sum of a core share and VBE over RC through a six-bit trim mirror of 123 +
code units against a diode of 157, so each code adds 0.65% of the middle value, and code 0 to 63
span 0.80 to 1.21 of code 31. The register resets to code 32. A chip is trimmed once at 27 C and
1.8 V, and IREF must then hold 20 uA over temperature and supply.

Trim search
-----------

``benches/iref_trim.py`` is a command bench, because each code it tries depends on the last one
read. It writes one deck with the whole generator (the netlist that signoff gives it, the
benches' loads and the kit inverters on TRIM0 to TRIM5) and keeps it loaded in ngspice in pipe
mode. Each inverter input is strapped to the drivers' supply or to ground through 1 ohm, with
1 Tohm to the other rail, and the bench moves the straps with ``alter`` between operating points.
The inputs follow the supply through the sweep.

An operating point of the whole generator from the benches' usual nodesets takes over a thousand
iterations of gmin stepping. The bench therefore finds the reset code's point once, writes every
node voltage of it as a nodeset, and loads the deck again with them. A code change at 27 C then
takes about a hundred iterations, and a mismatch sample, started from the nodesets of the code
found, about ten.

At 27 C and 1.8 V the bench bisects for the first code whose IREF is at or above 20 uA, then takes
the nearest of that code and its two neighbours. That is at most nine operating points. At that
code it sweeps -20, 0, 27, 55 and 85 C at 1.62, 1.8 and 1.98 V.

Every operating point is refused if ngspice prints an error, if a value is missing, or if VGF and
VGM differ by more than 1 mV (a false point through RF).

The trim range needs the spread of a die around its corner. We run 30 fixed-seed mismatch samples
(seeds 1 to 30, ``MC_MM_SWITCH`` set to 1 in a copy of the corner's header), each in its own
ngspice process, and read IREF at the code found. The bench stops if two samples repeat. With
sigma the relative sigma of those samples, the margins in nominal steps (0.13 uA) are:

- below: 20 uA less IREF at code 0 times (1 + 3 sigma)
- above: IREF at code 63 times (1 - 3 sigma) less 20 uA

and ``trim_spare_steps`` is the smaller one. The row asks for at least one step at each end.

At tt the bench also reads all 64 codes at 27 C and 1.8 V for the step rows, reusing the codes
already read by the search. Figures repeat to about 0.03% of IREF between runs that start their
operating points from different guesses, which is the reltol of 1e-4 at work, so a step ratio
is good to about 0.04.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
     - Corners
   * - ``iref_trim_pct``, IREF at the code found, from 20 uA
     - iref_trim
     - within 1%
     - every corner
   * - ``iref_dev_pct``, worst IREF of the sweep, from 20 uA
     - iref_drift, iref_drift_stretch, iref_trimmed (bias_iref alone drawn)
     - within 3% (stretch 1.5%)
     - every corner
   * - ``iref_step_min`` and ``iref_step_max``, code steps over the nominal step
     - iref_step_min, iref_step_max
     - 0.5 to 1.5
     - tt
   * - ``trim_spare_steps``
     - iref_trim_range
     - at least 1
     - every corner

``code`` is printed for the record. signoff/bias_iref.toml runs the same script without
mismatch samples or steps, since its one row needs neither.

Loop bench
----------

``benches/iref_loop.spice`` breaks the amplifier's loop at VFB. VFBL sits in series with the
input gate, which draws no current, so an ac voltage on it reads the loop gain T = -v(vx) / v(vfb)
directly. The deck sweeps 1 Hz to 1 GHz and prints the phase margin at the first fall of abs(T)
through 1. It stops without figures if T at 1 Hz is below 1 or abs(T) never falls through 1, and
it starts both measures from values that no loop gives, so a failed measure cannot pass.

Results
-------

``signoff sim signoff/bias.toml iref_trim --corner X -j 2`` and ``iref_loop`` at every corner,
on 2026-12-23, with bias_iref from its schematic and the four drawn blocks extracted. IREF at
codes 0 and 63 is at 27 C and 1.8 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - After trim
     - Drift, worst
     - Code 0 (uA)
     - Code 63 (uA)
     - Sigma, 30 samples
     - Spare steps
   * - tt
     - 32
     - +0.14%
     - +0.48%
     - 15.93
     - 23.98
     - 1.36%
     - 23.10
   * - ss
     - 54
     - +0.22%
     - +0.77%
     - 13.98
     - 21.05
     - 1.47%
     - 0.95, missed
   * - ff
     - 8
     - -0.30%
     - -0.64%
     - 18.73
     - 28.20
     - 1.33%
     - 4.01
   * - fs
     - 54
     - -0.18%
     - -0.53%
     - 13.90
     - 20.97
     - 1.33%
     - 1.04
   * - sf
     - 55
     - -0.22%
     - -0.70%
     - 13.87
     - 20.84
     - 1.52%
     - -0.87, missed

The code steps at tt lie between 0.978 and 0.989 of the nominal step, and every step rises. The
same bench in signoff/bias_iref.toml, run with ``--schematic`` before bias_iref is drawn (every
block from its schematic), finds the same codes at tt, ss and ff, and its row iref_trimmed reads
+0.48%, +0.72% and -0.64% there. With bias_iref drawn at its current sizes and extracted, and
the other blocks from their schematics (``signoff run signoff/bias_iref.toml -j 2``), it finds
codes 32, 50 and 13, and the row reads -0.62%, -0.65% and -0.44% against its 3% limit. At tt,
``signoff sim signoff/bias.toml iref_trim --corner tt -j 2`` with every block extracted, bias_iref
at its current sizes included, finds code 32, -0.30% after trim, -0.62% worst drift, steps of 1.19
to 1.20 of the nominal step and 31.1 spare steps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, -20 C / 85 C (deg)
     - Loop gain at 1 Hz (dB)
     - Unity-gain frequency (kHz)
   * - tt
     - 96.4 / 84.4
     - 61.8 / 58.6
     - 1214 / 686
   * - ss
     - 100.8 / 93.6
     - 62.1 / 59.5
     - 1242 / 623
   * - ff
     - 88.6 / 73.4
     - 61.2 / 57.0
     - 1226 / 780
   * - fs
     - 96.8 / 85.0
     - 61.1 / 55.8
     - 951 / 540
   * - sf
     - 100.8 / 95.8
     - 62.2 / 59.8
     - 1339 / 662

The trim range misses at sf and ss, because three sigma of IREF (4.0 to 4.6%) is nearly as large
as the reach of code 63 above 20 uA on the high-resistance corners. The row stands in
``signoff/pending``, and Design failures (Trim range short at the top on the high-resistance
corners) gives the split of the sigma between the core and the two mirrors.

Run time
--------

A load of the deck takes about 1.5 s, which is most of a mismatch sample's cost. The times
below are from the file times of the runs above, on a machine shared by other jobs at a load of
9 to 14 on 8 cores, two corners at a time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Search, sweep and steps (s)
     - 30 mismatch samples (s)
     - Whole corner (s)
   * - tt
     - 66
     - 79
     - 145
   * - ss
     - 55
     - 76
     - 131
   * - ff
     - 31
     - 87
     - 118
   * - fs
     - 33
     - 79
     - 112
   * - sf
     - 62
     - 81
     - 143

The five corners took 6 min 43 s, two at a time. The bias_iref configuration, without samples or
steps, took 32 s for tt, ss and ff.
