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
sky130_fd_pr__pfet_01v8_lvt  0.35, 0.5, 1, 2
sky130_fd_pr__pfet_01v8      0.5, 1, 2, 4
sky130_fd_pr__nfet_01v8      0.5, 1, 2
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

The tables describe a 10 um finger, and the models are binned in width. At tt a
single 70.5 um sky130_fd_pr__pfet_01v8 finger (L = 4 um) carries 7 % less current
at the same VSG than the table predicts, while seven fingers of about 10 um match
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

The replica pair is a diode-connected sky130_fd_pr__pfet_01v8_lvt (W = 16 um,
L = 0.35 um, n-well tied to its source) stacked on a diode-connected
sky130_fd_pr__nfet_01v8_lvt (W = 80 um, L = 2 um, body at ground), both in one
finger. An ideal 20 uA source feeds the PMOS source. This deck is a sizing probe,
not a product testbench. The operating points below were run with:

.. code-block:: sh

    python3 tools/gmid.py replica --pmos-w 16 24 32 --nmos-w 80 120

======  ===========  ============  ===============  =======
Corner  Temperature  Top node (V)  Middle node (V)  VSG (V)
======  ===========  ============  ===============  =======
ss      -20 C        1.127         0.528            0.598
tt      27 C         0.907         0.480            0.428
ff      85 C         0.677         0.427            0.250
======  ===========  ============  ===============  =======

At ss, -20 C the top node is 1.127 V, below the 1.2 V limit, so the baseline
sizes hold. Wider devices were run as well for reference.

=============  =============  ==============================
PMOS W (um)    NMOS W (um)    Top node at ss, -20 C (V)
=============  =============  ==============================
16             80             1.127
16             120            1.109
24             80             1.098
24             120            1.081
32             80             1.080
32             120            1.062
=============  =============  ==============================

Slave stack
~~~~~~~~~~~

Each output is four sky130_fd_pr__pfet_01v8 units in parallel at 5 uA each, under
a sky130_fd_pr__pfet_01v8_lvt cascode carrying the full 20 uA. Both are sized for
gm/ID = 15 at tt, 27 C, and W is then held fixed across corners. The values are
table points at \|VDS\| = 0.9 V with the body tied to the source.

==============  ==========  =====  ======  =========  =======  ==========  ======
Device          W / L (um)  ID     Corner  ID/W       \|VSG\|  VDSAT       gm/ID
                            (uA)           (nA/um)    (V)      (mV)        (1/V)
==============  ==========  =====  ======  =========  =======  ==========  ======
pfet_01v8       70.5 / 4    5      ss      70.9       1.184    85          17.1
pfet_01v8       70.5 / 4    5      tt      70.9       1.098    95          15.0
pfet_01v8       70.5 / 4    5      ff      70.9       0.993    105         13.1
pfet_01v8       34.9 / 2    5      ss      143.3      1.177    87          17.1
pfet_01v8       34.9 / 2    5      tt      143.3      1.091    96          15.0
pfet_01v8       34.9 / 2    5      ff      143.3      0.986    107         13.2
pfet_01v8_lvt   80.6 / 0.5  20     ss      248.1      0.591    57          16.7
pfet_01v8_lvt   80.6 / 0.5  20     tt      248.1      0.405    71          15.0
pfet_01v8_lvt   80.6 / 0.5  20     ff      248.1      0.202    89          13.5
==============  ==========  =====  ======  =========  =======  ==========  ======

The headroom left at ss, -20 C is 1.62 V less the replica top node and the VDSAT
of the unit and of the cascode:

- with the L = 4 um unit, 1.62 - 1.127 - 0.085 - 0.057 = 0.351 V
- with the L = 2 um unit, 1.62 - 1.127 - 0.087 - 0.057 = 0.349 V

BSIM4 VDSAT in moderate inversion is below the roughly 4 UT (87 mV at -20 C) that
a device needs to be well saturated. With 87 mV taken for each of the two devices
the headroom is 0.32 V.

The cascode VSG moves from 0.59 V at ss to 0.20 V at ff with the lvt threshold
spread, so a fixed cascode gate voltage cannot suit every corner. If the cascode
n-well is tied to the supply rather than to its source, body effect raises VSG
above these values.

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
