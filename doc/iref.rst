Trimmed reference (bias_iref)
=============================

The generator's outputs follow 1 / (mobility RS^2), which keeps gm times R constant but lets their
absolute value move by about 25% over the corners. bias_iref gives the chip a current that does
not move: IREF, 20 uA after a six-bit trim at 27 C, and four copies of it at 1.25 uA (IDAC1 to
IDAC4) for the channels' threshold DACs.

Design
------

IREF is the sum of two currents whose drifts cancel at typical:

- a share of the core current, two core PMOS units on VBP (2.5 uA), which drifts by about
  +1,640 ppm/K
- VBE of the kit's vertical PNP (sky130_fd_pr__pnp_05v5_W3p40L3p40, 1.25 uA from one core unit)
  forced across RC, a res_high_po string at RS's width (40 segments, 0.52 Mohm), which drifts by
  about -3,120 ppm/K

RC sets 1.32 uA, 34.5% of the 3.82 uA sum. An NMOS pair (nfet_01v8_lvt, 384 um2 a device, tail
of one core M1 unit on VBN) compares VX, the top of RC, with VE and drives the gate VG of XPC,
which feeds RC, and XPC2, which copies XPC's current into the sum. RC and RS share their
resistor, so the trim takes out their common spread.

The sum enters a diode of 130 NMOS units (nfet_01v8, W = 1, L = 16 um) through an lvt cascode. A
mirror of 96 base units plus TRIM-switched groups of 1 to 32 units copies 96 + code units of 130
into the output mirror, whose diode is three core PMOS units. Its gate line GP feeds IREF (16
units) and each IDAC (one unit), all cascoded on VCP like the core. Code 0 gives 0.75 and code 63
1.24 of the value at the register's reset code 32, in 63 equal steps of 0.78% of it (1.2 of the
plan's nominal step of 0.13 uA).

VX and the pair's input VFB are separate ports, tied by a wire in the macro and by a 0 V source
in the benches, so that a bench can open the loop at a gate.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     -
   * - ENI, ENAB
     - input
     - enables from the start-up's ENA stage; ENI low turns every branch off
   * - VBN, VBP, VCP
     - input
     - the core's lines: the core share, the PNP's bias, the amplifier's tail and the cascodes
   * - TRIM0 to TRIM5
     - input, 1.8 V CMOS
     - trim code, binary, 0 lowest
   * - IREF
     - output
     - 20 uA source after trim, cascoded PMOS
   * - IDAC1 to IDAC4
     - output
     - IREF / 16 each, into each channel's DAC reference diode
   * - VX, VFB
     - output, input
     - top of RC and the amplifier's feedback gate, tied outside the cell

The block draws 10.8 uA at tt beyond IREF (``signoff sim signoff/bias.toml idd --corner tt``,
schematic: 50.7 uA for the generator with bias_iref and the four IDAC stand-in diodes, against
34.8 uA without bias_iref and 5.0 uA in the diodes).

Power-down and start
--------------------

With ENI low, VG and GP are pulled to VDD and the sum and VNB to VSS. NMOS switches on ENAB take
the output units' drains to VSS. The lvt units leak about 30 nA at fs, 85 C with VSG = 0, and
their cascodes passed it to IREF until these switches were added. XSRC opens the bottom of RC and
XSX lifts VX to VDD, so that the Miller capacitor XCC sits near 0 V in power-down, as it does
when running. Without that, XCC held the whole supply, and on every wake-up its charge passed
through XPC into the copy: IREF peaked at 122 to 126% of its running value.

Even with XCC discharged, VX must move to VBE on each start, and the charge that VX's node takes
passes through XPC. At the hot corners the loop recovered after IREF had already risen, and IREF
overshot by 5 to 10%. XCG (10 pF) on GP slows the output mirror, so that IREF rises after the loop
has settled. The attempts are recorded in Design failures.

Trim search
-----------

``benches/iref_trim.py`` is a command bench, since each code it tries depends on the last one
read. It writes one deck of the whole generator from the netlist that signoff gives it, with the
benches' loads and the kit inverters on TRIM0 to TRIM5, and keeps it loaded in ngspice in pipe
mode. Each inverter input is strapped to its rail through 1 ohm, with 1 Tohm to the other rail,
and the bench moves the straps with ``alter``, so the inputs follow the supply.

A point from the benches' usual nodesets needs over a thousand iterations, so the bench finds the
reset code's point once and starts every later point from its node voltages. A point that ngspice
reaches only through its transient fallback is refused. At ss, -20 C that fallback had stopped
with VX 16 mV off VE and IREF 6% low.

At 27 C and 1.8 V the bench bisects for the first code at or above 20 uA and takes the nearest of
it and its two neighbours. At that code it sweeps -20, 0, 27, 55 and 85 C at 1.62, 1.8 and
1.98 V. It also sweeps the reset code at 1.8 V for the record, and at tt it reads all 64 codes for
the step rows.

For the trim range, the bench runs 30 fixed-seed mismatch samples (seeds 1 to 30) at the code
found and takes sigma, the relative sigma of IREF. The margins, in nominal steps of 0.13 uA, are
20 uA less IREF at code 0 times (1 + 3 sigma), and IREF at code 63 times (1 - 3 sigma) less
20 uA. The row asks for one step at each end.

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
     - iref_drift (stretch iref_drift_stretch); iref_trimmed in bias_iref.toml
     - within 3% (stretch 1.5%)
     - every corner
   * - ``iref_step_min``, ``iref_step_max``, code steps over the nominal step
     - iref_step_min, iref_step_max
     - 0.5 to 1.5, every step rising
     - tt
   * - ``trim_spare_steps``
     - iref_trim_range
     - at least 1
     - every corner

Results
-------

``make iref-plot`` (``signoff sim signoff/bias.toml iref_trim``) on 2026-12-23, every block
extracted. IREF at codes 0 and 63 is at 27 C and 1.8 V, the drift is the worst of the sweep from
20 uA at the code found, and sigma is over the 30 mismatch samples at that corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - After trim
     - Drift, worst
     - Code 0 (uA)
     - Code 63 (uA)
     - Sigma
     - Spare steps
   * - tt
     - 32
     - -0.30%
     - -0.62%
     - 14.97
     - 24.75
     - 0.95%
     - 31.1
   * - ss
     - 50
     - -0.21%
     - -0.65%
     - 13.15
     - 21.73
     - 1.01%
     - 8.2
   * - ff
     - 13
     - -0.13%
     - -0.44%
     - 17.60
     - 29.11
     - 0.91%
     - 14.8
   * - fs
     - 51
     - +0.04%
     - +0.55%
     - 13.07
     - 21.64
     - 0.91%
     - 8.1
   * - sf
     - 52
     - +0.15%
     - +0.64%
     - 13.02
     - 21.51
     - 1.04%
     - 6.4

Every code step at tt rises, by 1.19 to 1.20 of the nominal step. The drift stays inside the
1.5% stretch at every corner. With bias_iref from its schematic and the rest extracted, the same
bench read within 0.01% of these currents and 1.12 to 1.32% sigma. The plot below is from the
same run, at 1.8 V.

.. image:: iref_temperature.png

Loop
----

``benches/iref_loop.spice`` opens the loop at VFB. The pair's gate is not an open circuit near
the crossing, since its capacitance is comparable with RC's impedance there, and the voltage
injection alone read 60 to 80 degrees too much phase margin on an earlier cut. The bench
therefore injects a voltage (VFBL) and a current (IFBL) at the same break and combines them,
T = (Tv Ti - 1) / (Tv + Ti + 2). XCC (6.3 pF) with RZ (12 RC segments, 0.16 Mohm) compensates
the loop.

``signoff sim signoff/bias.toml iref_loop -j 5`` on 2026-12-23, with bias_iref from its schematic
and the other blocks extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, -20 C / 85 C (degrees)
     - Unity gain, -20 C / 85 C (kHz)
     - Loop gain at 1 Hz (dB)
   * - tt
     - 81.3 / 67.3
     - 168 / 130
     - 60.7 / 58.3
   * - ss
     - 89.5 / 75.4
     - 143 / 109
     - 60.9 / 58.8
   * - ff
     - 71.2 / 57.9
     - 200 / 157
     - 60.3 / 57.6
   * - fs
     - 82.1 / 68.8
     - 130 / 102
     - 60.1 / 57.2
   * - sf
     - 91.2 / 76.9
     - 146 / 111
     - 61.0 / 59.0

In the fresh-clone CI run of 2026-12-23, with bias_iref extracted too, the locked row
iref_amplifier_margin read 57.1 degrees at worst, at ff, 85 C, and at most 90.1 degrees.

Mismatch
--------

We split IREF's sigma once, over 30 fixed-seed samples at tt with every block from its schematic,
on the cell before its trim range was widened. The core current had 0.70% (65.5% of it reaches
IREF), the core share's copy 0.55%, the CTAT copy 0.67%, the trim mirror 0.25% and the output
mirror 0.61%. The amplifier's offset sigma was 0.61 mV (1.8 mV at three sigma, against its 2 mV
budget), about 0.1% of IREF, which the trim takes out at 27 C. It moves by 0.3 mV from -20 C to
85 C. These splits came from scratch decks of the whole generator, not from a bench of the
project.
