Master mirror and outputs
=========================

bias_mirror holds the master mirror and the four outputs in one drawn block. The master is two
pfet_01v8 units (W = 80 um, L = 6 um) on VGM, diode-connected through two lvt cascodes, and it
sinks into the core's master sink MS. Each output is four such units on VGF and an lvt cascode
(W = 40 um, L = 0.5 um) on VCP, so it carries twice the master's 10 uA. The sizes are those of
the first release. Only the output currents leave the macro, and each IOUT line carries an
estimated 200 fF of wire to its channel in ``bias_open``.

=======  =========  ===========================================================
Port     Direction  Function
=======  =========  ===========================================================
VDD      supply     sources of every unit, n-well and its ring
VSS      ground     substrate ring, ripple return caps and the output tracks' shields
VCP      input      gate of the five cascodes, from the core
VGM      in/out     master gates and cascode drains, sunk by MS in the core
VGF      input      output gates, VGM through the filter
IOUT1-4  output     20 uA each into a channel's input pair
=======  =========  ===========================================================

Why master and outputs share one array
--------------------------------------

In the first release the master was a block of its own and the four outputs (bias_slave) sat at
the channels, 1 mm away, with VGF and VCP routed to them. An output follows the difference between
its source and the master's source with the units' gm/ID of about 14, so any supply drop between
the two lands on the output nearly one to one in VSG.

We measured it on the old cells (``git show e0db057:cells/NAME.spice``, written into
``build/trial/cells/``) with a trial deck, ``build/trial/offset.spice``. It is the loaded
generator of every bench with a 0 V source between VDD and slave 1's supply pin. It solves the
operating point, sets that source to 1 mV, so that slave 1's source sits 1 mV below the master's,
and solves again. The deck ran through a trial configuration, ``build/trial/trial.toml``, that
lists the five old cells as schematics:

.. code-block:: sh

   signoff sim build/trial/trial.toml offset --corner tt --schematic --out build/work/trial_tt -j 2
   signoff sim build/trial/trial.toml offset --corner ss --schematic --out build/work/trial_ss -j 2

======  ===========================  ==============================  ===========
Corner  Output 1 for 1 mV (schem.)   Output 2 for 1 mV               VGF - VGM
======  ===========================  ==============================  ===========
tt      -1.40%                       +0.000004%                      0.8 uV
ss      -1.67%                       +0.000007%                      0.8 uV
======  ===========================  ==============================  ===========

A few millivolts of rail drop from the channels' own supply currents therefore move one output
against the others by several times the 0.5% mismatch row. The same holds for any drop between
the master's and an output's source taps, wherever they are, so the master's units now sit in the
outputs' array, under one n-well, one tap grid and one supply plate.

The array
---------

Every unit is drawn as eight single fingers (W = 10 um, L = 6 um), 144 in all, in eight rows of 18
with a dummy finger at each end of every row. Each row holds two master fingers and four of each
output. The right half of every row mirrors its left half and the upper four rows mirror the lower
four, so the centroid of each of the five groups falls exactly on the array's centre
(``layout/bias_mirror.py`` checks it when it draws). The master finger moves from row to row to
spread it over the array. M is the master, 1 to 4 are the outputs, x is a dummy:

======  ==========================
Row     Columns, left to right
======  ==========================
8       x 1234M1234 4321M4321 x
7       x M34123412 21432143M x
6       x 23412341M M14321432 x
5       x 41M234123 321432M14 x
4       x 41M234123 321432M14 x
3       x 23412341M M14321432 x
2       x M34123412 21432143M x
1       x 1234M1234 4321M4321 x
======  ==========================

Every finger has the same orientation, source on the left, so that an implant tilt moves all five
groups alike. The sources drop on m1 to the n-well tap row below each row. The drains go to five
m2 tracks across the row (nm, n1 to n4), and vertical m3 straps join each track to the cascode
row at the top. The output fingers' gates meet on an m1 line above the diffusion. The master
fingers' poly runs on under that line to a second m1 line, VGM, so neither gate net crosses the
other.

The 18 cascode fingers (W = 10 um, L = 0.5 um, lvt) share one row with its own end dummies. Each
output's four sit together on the side of the array that holds its n strap, in the order
1111 2222 MM 3333 4444, with two empty slots between groups, so that no cascode drain lies beside
another channel's source. The cascodes therefore have no common centroid. A cascode's threshold
only sets the drain voltage of its units, which carry the current at L = 6 um, so a gradient along
the row reaches the output through the units' output conductance alone. The master cascodes'
drains reach the VGM strap through one via stack, which the LVS fault removes.

VDD comes down from an m4 plate over the whole cell through via stacks at every gap between fingers
on every tap row. Without the plate, with the sources fed through the m1 ring and tap rows alone, an
rc extraction of the block showed the outputs spread by 0.026% at tt and the master moving all four
by 0.011%, which is the in-cell form of the drop above:

=========================  ===============================  ===============================
Output current, tt, rc     m1 ring and tap rows             m4 plate (as drawn)
=========================  ===============================  ===============================
spread of I1 to I4         -0.0115% to +0.0141%             -0.0005% to +0.0005%
mean against C only        +0.0108% (+2.17 nA)              -0.0018% (-0.37 nA)
=========================  ===============================  ===============================

These come from a trial configuration that sets ``parasitics = "rc"`` on bias_mirror, with the
other blocks as schematics and a deck that prints the four output currents of the loaded
generator without mismatch (``signoff sim build/trial/rc.toml outputs --corner tt``, and the same
deck through ``build/trial/c.toml`` for the C-only reference). Both layouts met DRC and LVS.

The cell is 150.03 x 122.96 um, 18,448 um2, with the substrate ring and the caps below the array
(146.96 x 111.47 um before them). The cascode row uses only the middle 47 um of its row, and we
kept it there for the short drain straps.

The n-well and its n-tap ring sit inside a p+ substrate ring on VSS. Under the array, outside the
n-well, four MIM caps of 4.6 x 4.6 um (XCR1 to XCR4, about 45 fF with their wiring) run from each
output's cascode source n1 to n4 to VSS, top plate on the node, reached from the node's m3 strap
through an m4 tab below the VDD plate. They return the supply ripple that each cascode's gds lets
onto its source (``doc/supply_rejection.rst``). The output tracks' VSS shields (below) also keep
every output track away from VGM and the VDD tap row. The first drawn array had no VSS pin and no
substrate tap; its caps and shields are why the pin was added (``doc/failures.rst``).

Tracks and shields
------------------

Source and drain stripes that belong to a track carry m1 only where they meet their own track, and
pass under every other track of their row on li. Only the VDD source stripes of the units run on
m1 from end to end. In each unit row the five drain tracks (m2, 0.5 um wide) sit 2.25 um apart,
and a VDD shield (m2, 0.3 um) runs midway between each two of them, tied by a via to every source
stripe that it crosses. The shields are on VDD and not on VSS, because wiring from a node to VSS
adds straight to its ripple return cap, which is a cancellation (``doc/supply_rejection.rst``).

The cascode row holds these tracks, by height above its diffusion:

===========  ==============  ==========  ===============================================
Height (um)  Net             Width (um)  Length
===========  ==============  ==========  ===============================================
0.55         nm              0.5         from its strap to the master cascodes
1.75         n1 and n3       0.5         each from its strap to its own cascodes
2.95         n2 and n4       0.5         each from its strap to its own cascodes
4.15         VGM             0.5         from the master cascodes to the VGM strap
5.3 to 9.3   VSS, five       0.3         from the left-hand substrate ring to 1.5 um
                                         short of the n-well ring on the right
5.8 to 8.8   IOUT1 to IOUT4  0.3         from its own cascodes to the right-hand side
===========  ==============  ==========  ===============================================

The output tracks lie 1 um apart, each with a VSS shield 0.2 um away on either side. n1 and n3,
and n2 and n4, share a height because they never meet. The shields are tied to VSS on the left
only and stop short on the right, where the macro's output wires leave each track at its label.

.. image:: layout_bias_mirror.png

Crosstalk between channels
--------------------------

A SiPM pulse into one channel moves that channel's input node, and with it the IOUT line and, a
little, the cascode source of that output, by tens of millivolts within a few nanoseconds. Any
capacitance from there to another channel's line or cascode source carries the edge into the other
output. The ``crosstalk`` bench runs the loaded generator of every bench and puts a 20 uA pulse
into each replica's top node (T1 to T4) in turn, first into the node and then out of it, one
pulse every 2 us. The pulse is linear both ways, with a 5 ns rise and a 50 ns fall. The sensor is
a bare current source without its own capacitance, which would take part of the edge and lower
the input node's swing, so the bench reads the larger crosstalk. ``benches/crosstalk.py`` takes the largest change of every other output from its mean
over the 10 ns before the pulse, up to the next pulse, and refuses a run in which the pulsed node
moved less than 10 mV. The deck integrates with gear, because trapezoidal integration rang
falsely on such edges. The ``crosstalk`` row holds the largest change to 20 nA (0.1% of the
pulse) at tt, ss and ff.

At tt the pulsed node moves 64 mV for a pulse in and 119 mV for a pulse out (150 mV at ss), so
every femtofarad between two channels' lines carries 13 to 24 nA into the other output.

The couplings of the extracted mirror, before and after the track plan above (``signoff extract
signoff/bias_mirror.toml bias_mirror``, C only, in fF):

====================================================  ============  ============
Pair                                                  Before        After
====================================================  ============  ============
IOUT to the next output's IOUT                        13.4 to 13.6  0.090 to 0.094
IOUT to the other outputs' IOUT                       0.55          0.035 to 0.039
IOUT to its own cascode source                        4.23          2.50 to 2.53
IOUT to another output's cascode source, largest      2.14          0.20
n1 to n2, n2 to n3, n3 to n4                          52.7 to 53.0  4.0 to 5.1
n1 to n3, n1 to n4, n2 to n4                          9.1 to 9.4    3.6 to 3.9
nm to n1                                              51.1          3.6
each of n1 to n4 to VDD                               130 to 149    178 to 211
each of n1 to n4 to VGF                               71.5 to 81.4  45.2 to 66.1
each of n1 to n4 to VSS, wiring only                  5.4 to 5.6    7.1 to 8.2
IOUT to VSS                                           0.39 to 13.3  11.4 to 18.9
====================================================  ============  ============

The crosstalk bench on the whole generator, every block extracted. "Before" is the mirror as it
was (``signoff sim signoff/bias.toml crosstalk --corner tt -j 2``), "after" the track plan above
(``signoff sim signoff/bias.toml crosstalk -j 2``, and ``--corner fs`` and ``--corner sf`` for
the two crossed corners, of which the row judges sf, the worst). Figures in nA, the largest change of any
other output:

==========  ===================  ===================  =========
Run         Pulse into the node  Pulse out of it      Row
==========  ===================  ===================  =========
before, tt  161.9                220.5                missed
after, tt   3.38                 6.07                 met
after, ss   7.53                 14.67                met
after, ff   2.27                 3.43                 met
after, fs   3.75                 8.27                 not judged
after, sf   8.53                 16.76                met
==========  ===================  ===================  =========

Four fixed-seed mismatch samples at ss read 14.1 to 16.1 nA (``signoff sim signoff/bias.toml
crosstalk --corner ss --samples 4 -j 2``), so mismatch moves the figure by little more than 1 nA.

Before the change the next output (IOUT2 for a pulse on channel 1) took 160.9 and 219.1 nA at tt,
and the two further ones 14.0 to 24.2 nA. Trial decks, the bench's own deck from the tt run with
chosen capacitances of the extracted mirror left out and run by ``ngspice -b``, split the path:

====================================================================  ===========
Mirror at tt                                                          Largest, nA
====================================================================  ===========
before, as extracted                                                  220.5
before, without IOUT to IOUT                                          42.5
before, also without IOUT to the other outputs' cascode sources       18.4
before, also without n to n                                           6.2
after, as extracted                                                   6.07
after, without n to n                                                 6.09
====================================================================  ===========

What is left is common to all outputs and peaks about 30 ns after the edge. With every coupling
between the channels left out of the extracted mirror it reads 6.1 nA at tt and 13.3 nA at ss,
and at ss it falls to 4.65 nA when a 1 uF trial capacitor holds VGF to VDD. The pulsed output's
cascode source follows its drain a little through the cascode's output conductance, and the units'
gate-drain overlap and the n-to-VGF wiring carry that onto VGF, which every output shares. It is
largest at the cold slow corners (ss and sf, -20 C, 1.62 V), where the cascode has the least
VSD. The new track plan lowered the n-to-VGF wiring by about a third. A trial deck at sf with that
wiring left out altogether reads 14.80 nA against 16.76 nA, so most of what is left comes through
the units' own overlap.

In the macro the four output wires leave the mirror's right-hand side 1 um apart on m2 and run
15 um on to the macro's edge (``layout/bias_top.py``). The mirror's five shields run on beside
them to the edge, because without them the extracted macro coupled neighbouring outputs by
0.95 fF, against 0.04 fF with them (``signoff extract signoff/bias_top.toml bias_top``). The
crosstalk bench simulates the leaves, not the macro, so it does not see these wires. The chip must
carry the lines on from the edge with a shield between each two.

Figures
-------

The block's own configuration, with bias_mirror extracted and the other blocks as schematics,
ended SIGNOFF PASS with the track plan above (DRC in Magic and KLayout, LVS, extraction, the
locked row and the LVS fault):

.. code-block:: sh

   signoff run signoff/bias_mirror.toml -j 2

=============  ==========  ==========  ==========
mirror_supply  -20 C       85 C        Limit
=============  ==========  ==========  ==========
tt             0.640%      0.414%      1.5%
ss             0.749%      0.459%      1.5%
ff             0.551%      0.374%      1.5%
=============  ==========  ==========  ==========

The same figures read 0.641%, 0.751% and 0.552% at -20 C before the change. The whole generator,
with the core, start-up, filter and mirror extracted, after the change:

.. code-block:: sh

   signoff sim signoff/bias.toml crosstalk main saturation supply noise -j 2 --out build/work/after
   signoff sim signoff/bias.toml mismatch --corner tt --samples 30 -j 2 --out build/work/after_mc
   signoff sim signoff/bias.toml supply_rejection -j 2 --out build/work/psrr_all
   signoff sim signoff/bias.toml saturation --corner tt -j 1 --out build/work/after_sat_tt
   signoff sim signoff/bias.toml model --corner tt -j 2 --out build/work/after_model

===============================================  ==================  ===================================  =======================
Figure                                           tt                  Worst                                Limit
===============================================  ==================  ===================================  =======================
gm times R against typical                       -0.18%                                                   within 1%
gm times R over process, supply, temperature                         +2.33% (sf, 85 C, 1.98 V)            within 12%
output error from 20 uA                          0.22%                                                    5%
output change over the supply                    0.64% (-20 C)       0.81% (sf, -20 C)                    1.5%
output noise, 1 kHz to 10 MHz                    6.81 nA (85 C)      7.48 nA (ff, 85 C)                   20 nA (stretch 10 nA)
mirror's share of that noise                     6.44 nA (85 C)      6.99 nA (ff, 85 C)                   none
least saturation margin                          42.1 mV (core M2)   34.9 mV (core M2, ss)                at least 0
least saturation margin in the mirror            157 mV              106 mV (ss, output units)            at least 0
output-to-output mismatch sigma, 30 samples      0.253%                                                   0.5%
gm times R, mean plus and minus 3 sigma          -3.93 to +2.77%                                          within 6%
supply rejection, 1 kHz to 10 MHz                0.76 uA/V (-20 C)   1.12 uA/V (fs, 85 C)                 2 uA/V (stretch 1)
crosstalk, largest change of another output      6.07 nA             14.67 nA (ss), 16.76 nA (sf)         20 nA
model against transistors                        0.143%                                                   2%
===============================================  ==================  ===================================  =======================

The saturation row is judged at ss. The output noise at ff, 85 C read 7.48 nA before the change
too (README, Results). The mismatch sigma of I1 - I2 (0.253%) lies within the spread that 30
samples give a sigma (about 13%) of the 0.267% read when the array was first drawn, and I3 - I4
read 0.332%. The 300-sample run was not repeated. The supply rejection at every corner is in
``doc/supply_rejection.rst``.

When the VDD plate was added, the noise at tt, 85 C read 0.12 nA above the same run on the array
without it (7.52 against 7.40 nA in that run), and the rise was in the core's share (3.02 to
3.31 nA, worst output). The plate adds wiring capacitance to VDD under it, for example from 79 to
132 fF on n1 and from 162 to 202 fF on VGM (C-only extraction), which we take to let a little more
of the core's noise through at the top of the band. We have not traced the path further.
