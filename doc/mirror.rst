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

The 18 cascode fingers (W = 10 um, L = 0.5 um, lvt) share one row with its own end dummies, in the
order 1234 1234 M M 4321 4321. The master cascodes' drains reach the VGM strap through one via
stack, which the LVS fault removes.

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
(146.96 x 111.47 um before them). The cascode row uses only the middle 33 um of its row,
which costs about 1,400 um2, and we kept it there for the short drain straps.

The n-well and its n-tap ring sit inside a p+ substrate ring on VSS. Under the array, outside
the n-well, four MIM caps of 4.6 x 4.6 um (XCR1 to XCR4, about 45 fF with their wiring) run from
each output's cascode source n1 to n4 to VSS, top plate on the node, reached from the node's m3
strap through an m4 tab below the VDD plate. They return the supply ripple that each cascode's gds
lets onto its source (``doc/supply_rejection.rst``). In the cascode row the four output tracks
lie between two VSS shield tracks, so that each output track has another output or ground on
both sides, and none runs beside VGM or the VDD tap row. The first drawn array had no VSS pin and
no substrate tap; its caps and shields are why the pin was added (``doc/failures.rst``).

.. image:: layout_bias_mirror.png

Figures
-------

The block's own configuration, with bias_mirror extracted and the other blocks as schematics,
ended SIGNOFF PASS (DRC in Magic and KLayout, LVS, extraction, the locked row and the LVS fault):

.. code-block:: sh

   signoff run signoff/bias_mirror.toml -j 2

=============  ==========  ==========  ==========
mirror_supply  -20 C       85 C        Limit
=============  ==========  ==========  ==========
tt             0.641%      0.416%      1.5%
ss             0.751%      0.460%      1.5%
ff             0.552%      0.376%      1.5%
=============  ==========  ==========  ==========

The whole generator at tt, with the core, start-up, filter and mirror extracted:

.. code-block:: sh

   signoff sim signoff/bias.toml main supply mismatch saturation noise model --corner tt \
       --out build/work/mirror -j 2

==============================================  ====================  =======================
Figure                                          Value                 Limit
==============================================  ====================  =======================
gm times R against typical                      -0.18%                within 1%
output error from 20 uA                         0.22%                 5%
output change over the supply                   0.64% (-20 C)         1.5%
output noise, 1 kHz to 10 MHz                   7.52 nA (85 C)        20 nA (stretch 10 nA)
mirror's share of that noise                    6.43 nA               none
least saturation margin                         42.1 mV (core M2)     at least 0
least saturation margin in the mirror           157 mV                at least 0
output-to-output mismatch sigma, 30 samples     0.267%                0.5%
gm times R, mean plus and minus 3 sigma         -3.86 to +3.82%       within 6%
model against transistors                       0.141%                2%
==============================================  ====================  =======================

The mismatch sigma of I1 - I2 was 0.256% at 30 samples with the slaves as schematics. On the drawn
array every finger is a device of its own in the extracted netlist and draws its own mismatch, and
the 0.267% lies within the spread that 30 samples give a sigma (about 13%). The wide 300-sample
run was not repeated.

The noise at 85 C reads 0.12 nA above the same run on the array without the plate (7.40 nA), and
the rise is in the core's share (3.02 to 3.31 nA, worst output). The plate adds wiring
capacitance to VDD under it, for example from 79 to 132 fF on n1 and from 162 to 202 fF on VGM
(C-only extraction), which we take to let a little more of the core's noise through at the top of
the band. We have not traced the path further.
