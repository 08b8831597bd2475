gm/ID tables and replica headroom
=================================

We size the bias generator from gm/ID tables swept from the sky130 device
models. The tables are produced by ``make gmid``, which runs
``python3 tools/gmid.py sweep`` and writes one CSV file per device, corner and
length to ``build/gmid/``. Every figure in this note comes from those sweeps, or
from the replica operating point run with the same models, at the corner named
beside it.

Sweep conditions
----------------

Each device is a single finger with W = 10 um and nf = 1, and its junctions are
drawn with ad = as = W x 0.29 um and pd = ps = 2 (W + 0.29 um). We sweep \|VGS\|
from 0 to 1.8 V in 5 mV steps at \|VDS\| = 0.9 V with the body tied to the source.
The models are taken from ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``,
one ngspice batch run per device and corner, at most three at once.

======  ======  ===========
Corner  Models  Temperature
======  ======  ===========
tt      tt      27 C
ss      ss      -20 C
ff      ff      85 C
======  ======  ===========

===========================  ========================
Device                       Lengths (um)
===========================  ========================
sky130_fd_pr__nfet_01v8_lvt  0.5, 1, 2, 4
sky130_fd_pr__pfet_01v8_lvt  0.35, 0.5, 1, 2, 4, 8
sky130_fd_pr__pfet_01v8      0.15, 0.5, 1, 2, 4, 6, 10
sky130_fd_pr__nfet_01v8      0.15, 0.5, 1, 2
===========================  ========================

The files are named ``DEVICE_CORNER_L<length>.csv``, for example
``sky130_fd_pr__pfet_01v8_lvt_ss_L0.35.csv``. Currents and voltages are stored as
magnitudes, so PMOS and NMOS tables read the same way.

==================  ===========================================
Column              Contents
==================  ===========================================
vgs_v               \|VGS\| (V)
id_a                drain current (A)
id_per_w_a_per_um   current density ID/W (A/um)
gm_id_per_v         gm/ID (1/V)
vdsat_v             BSIM4 VDSAT at the sweep bias (V)
vth_v               threshold at the sweep bias (V)
ic                  inversion coefficient ID/I_spec
gm_a_per_v          gm (A/V)
gds_a_per_v         gds (A/V)
cgg_f               gate capacitance Cgg (F)
==================  ===========================================

Inversion coefficient
~~~~~~~~~~~~~~~~~~~~~

IC is fitted for every device, corner and length with the charge-based EKV
relation, where I_spec = 2 n mu Cox UT^2 W/L::

    gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC))

The slope factor n is taken from the weak-inversion plateau, max(gm/ID) = 1/(n UT).
The relation falls to half the plateau at IC = 2, so I_spec is half the drain
current at which gm/ID has dropped to half its plateau. The short lvt PMOS at ff is
already in moderate inversion at VGS = 0, so the simulator sweep starts at -0.5 V
and the extra points are used for the fit only. The fitted n and I_spec
are written to ``build/gmid/ekv_fit.csv``.

Note that sky130_fd_pr__pfet_01v8 has a shoulder in gm/ID in moderate inversion
(near 17.5 at 5 nA/um to 15 nA/um at tt, and a shallow dip near 20 at ss). Its
gm/ID is not monotonic there, and the fit and the lookup both take the crossing
nearest strong inversion. IC for this device should be read as indicative.

Finger width
~~~~~~~~~~~~

The tables describe a 10 um finger, and the models are binned in width. In a
one-off ngspice comparison against the table at tt (a scratch deck, not kept in the
project and not repeated by ``make gmid``), a single 70.5 um
sky130_fd_pr__pfet_01v8 finger (L = 4 um) carried 7 % less current at the same VSG
than the table predicts, while seven fingers of about 10 um match
it within 0.2 %. The lvt devices stayed within about 1 % at 80 um in one finger.
Wide devices should therefore be laid out with fingers near 10 um.

Lookup
------

A table point is cited with the lookup command, which interpolates one row by
current density or by gm/ID. Voltages are interpolated linearly and currents
logarithmically. With ``--current`` the width for that drain current is also
printed.

.. code-block:: sh

    python3 tools/gmid.py lookup nfet_01v8_lvt tt 2 --gm-id 15
    python3 tools/gmid.py lookup pfet_01v8 ss 4 --id-per-w 70.9e-9 --current 5e-6

Replica pair headroom (review finding R2)
-----------------------------------------

The replica pair (``benches/replica_pair.spice``) is a diode-connected
sky130_fd_pr__pfet_01v8_lvt (W = 160 um, L = 1 um, 16 fingers, n-well tied to
its source) stacked on a diode-connected sky130_fd_pr__nfet_01v8_lvt (W = 320 um,
L = 4 um, 32 fingers, body at ground). The NMOS has the core pair's type, length and
density. The PMOS was 64 um by 0.35 um in the first cut, and its length moved to
1 um so that gm_p tracks RS across process (finding D1 in ``doc/design_review.rst``).
The probe below feeds the PMOS source from an ideal 20 uA source; it is a sizing
probe, not a product testbench, and its devices are single-finger. Run with:

.. code-block:: sh

    python3 tools/gmid.py replica --pmos-w 160 --nmos-w 320 --pmos-l 1 --nmos-l 4

======  ===========  ========  ========  ============  ===============  =======
Corner  Temperature  Wp (um)   Wn (um)   Top node (V)  Middle node (V)  VSG (V)
======  ===========  ========  ========  ============  ===============  =======
ss      -20 C        160       320       1.133         0.481            0.652
tt      27 C         160       320       0.911         0.429            0.482
ff      85 C         160       320       0.669         0.371            0.298
======  ===========  ========  ========  ============  ===============  =======

The top node is 1.13 V at ss, -20 C from the tables, and the main bench (whole
generator, fingered devices) prints ``replica_top_v`` = 1.12 V at ss, -20 C, 1.62 V
(``signoff sim signoff/bias.toml main --corner ss``, four blocks extracted), under
the 1.2 V that the slave stack allows.

Slave stack
~~~~~~~~~~~

Each output is four sky130_fd_pr__pfet_01v8 units (W = 80 um, L = 6 um, eight
fingers) at 5 uA each, under one sky130_fd_pr__pfet_01v8_lvt cascode (W = 40 um,
L = 0.5 um, four fingers) carrying the full 20 uA. The units were L = 4 um in the
first cut and moved to 6 um for matching (finding D3). The values are table points
at \|VDS\| = 0.9 V with the body tied to the source, from
``python3 tools/gmid.py lookup DEVICE CORNER L --id-per-w X --current I``.

==============  ==========  =====  ======  =========  =======  ==========  ======
Device          W / L (um)  ID     Corner  ID/W       \|VSG\|  VDSAT       gm/ID
                            (uA)           (nA/um)    (V)      (mV)        (1/V)
==============  ==========  =====  ======  =========  =======  ==========  ======
pfet_01v8       80 / 6      5      ss      62.5       1.202    94          16.0
pfet_01v8       80 / 6      5      tt      62.5       1.120    104         14.1
pfet_01v8       80 / 6      5      ff      62.5       1.021    115         12.4
pfet_01v8_lvt   40 / 0.5    20     ss      500        0.635    74          15.1
pfet_01v8_lvt   40 / 0.5    20     tt      500        0.454    92          13.3
pfet_01v8_lvt   40 / 0.5    20     ff      500        0.257    116         11.8
==============  ==========  =====  ======  =========  =======  ==========  ======

The headroom left at ss, -20 C, 1.62 V is 1.62 V less the replica top node and the
VDSAT of the unit and of the cascode: 1.62 - 1.133 - 0.094 - 0.074 = 0.319 V from
the tables. BSIM4 VDSAT in moderate inversion is below the roughly 4 UT (87 mV at
-20 C) that a device needs to be well saturated, so the saturation bench judges
each device against the larger of the two. It reads the smallest margin over
every bias device of the whole generator as 34.9 mV at ss, -20 C, 1.62 V, at the
core's M2, and 106 mV at the slave units
(``signoff sim signoff/bias.toml saturation --corner ss``, four blocks extracted).

The cascode VSG moves from 0.64 V at ss to 0.26 V at ff with the lvt threshold
spread, so a fixed cascode gate voltage cannot suit every corner: VCP comes from a
diode branch of its own in the core, which tracks it.

Core sizing densities
---------------------

Current density at chosen gm/ID, read at tt, 27 C and \|VDS\| = 0.9 V.

==============  ======  ======  =========  =======  =====  ====
Device          L (um)  gm/ID   ID/W       \|VGS\|  VDSAT  IC
                        (1/V)   (nA/um)    (V)      (mV)
==============  ======  ======  =========  =======  =====  ====
nfet_01v8_lvt   2       18      404        0.502    78     1.2
nfet_01v8_lvt   2       15      793        0.543    100    2.4
nfet_01v8_lvt   2       12      1488       0.590    129    4.6
nfet_01v8_lvt   4       18      194        0.483    81     1.4
nfet_01v8_lvt   4       15      372        0.523    104    2.7
nfet_01v8_lvt   4       12      693        0.569    134    5.1
pfet_01v8_lvt   1       12      451        0.570    129    3.8
pfet_01v8_lvt   1       10      850        0.628    168    7.1
pfet_01v8_lvt   2       12      215        0.583    136    3.4
pfet_01v8_lvt   2       10      392        0.638    174    6.3
pfet_01v8       2       15      143        1.091    96     2.5
pfet_01v8       2       10      573        1.202    169    10.1
pfet_01v8       4       15      71         1.098    95     2.5
pfet_01v8       4       10      286        1.210    166    10.0
==============  ======  ======  =========  =======  =====  ====
