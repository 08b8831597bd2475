Macro
=====

``bias_top`` is the whole generator drawn as one macro. ``layout/bias_top.py`` places the five
leaf blocks as references to their own GDS in ``build/gds/`` and joins them with straight wires on
fixed tracks, so the leaves inside the macro are exactly the ones signed off by their own
configurations. ``make layout`` writes ``build/gds/bias_top.gds`` after the leaves, and ``make lef``
has Magic write ``build/lef/bias_top.lef`` (``layout/lef.tcl``). A chip sees the macro as a
block that it may not route over on any metal, with its pins on the edges and its supplies on
whole rings.

.. image:: layout_bias_top.png

Placement
---------

The macro is 330.25 x 689.29 um (227,638 um2). The leaves are placed 15 um inside the edge:

- bias_filter lies along the bottom edge, turned by 90 degrees, with its pins at the right-hand
  end.
- bias_startup sits over that end, 14 um above the filter.
- bias_mirror sits over the start-up, 14 um above it, against the right-hand edge, so that its
  output tracks run straight out of that edge.
- bias_core stands at the left, above the filter, with a channel of about 55 um between it and
  the mirror.
- bias_iref (292.71 x 355.80 um) lies across the top, 14 um above the core and the mirror, against
  the left-hand margin. Its trim mirror fills its left-hand side, and its port lines run in its
  own channel, about 160 um from its left edge, over the top of the mirror. All but ENI and ENAB
  reach its top edge, so its pins leave the macro straight through the top.

The reference made the macro 369.8 um taller. It did not fit the 150 x 55 um strip that the
second release left free above the mirror, because its trim mirror alone holds 405 unit
transistors of L = 16 um with their dummies, and its two MIM capacitors take 56 and 70 um a side.

Wiring
------

The script finds every leaf port from the leaf's own label and the metal under it. It then
either stacks up to m5 at the nearest point of that metal that is clear of the leaf's other metal,
or runs a straight wire on one metal out through a named side of the leaf, and it refuses to draw
a connection that would touch other metal of the leaf. Inter-block wires are m5 (2 um wide, on a
3.6 um pitch) and m4 jogs in the channels. A new leaf port is one more entry of this kind.

==========  ==========================================================================
Net         Route
==========  ==========================================================================
VGM         one m5 column (62 um) straight down from the mirror's master gate strap,
            through the start-up's VGM track, to an m4 jog from the filter's pin
VGF         one m5 column (61 um) beside it, from the mirror's output gate strap through
            the start-up's VGF track to the filter's top plate
VGM (core)  m2 out of the core's right side, then m5 to the top of the VGM column
VBN         m5 from the core's VBN strap to the first column beside the core, down to an m3
            track out of the start-up's left side
VCP         the same, on the second column, with the mirror's cascode gate line brought out
            on m2 to the same column
VBP         the same, on the third column; the core's SINK comes out on m2 to this column, so
            SINK and VBP are one net, as in ``cells/bias_top.spice``
BYP, BYPB   m5 from the start-up's tracks beside the VGM column, down to m4 jogs from the
            filter's pins. BYP leaves the filter downwards on m2 and comes round its end,
            because BYPB's gate contact sits in line with it. Each jog climbs to a 4 um m5
            bridge 4 um from its pin, for the antenna rule (below)
IOUT1-4     straight m2 from the ends of the mirror's output tracks to the right-hand edge,
            four alike (17.6 um each, 1 um pitch), with the mirror's VSS shields carried
            on between them to the edge
ENA         m2 from the left edge along the channel 3 um above the filter to an m5 drop
            from the start-up's ENA track near its left end; it reaches the start-up alone
ENI         from the start-up's ENI track down a second m5 drop, back along the channel
            6 um above the filter and up the left margin on m2 (x = 10.5 um) to the core's
            ENA gate line
ENAB        from the start-up's ENAB track down a third m5 drop, back along the channel
            9 um above the filter and up the left margin inside ENI (x = 12 um) to the
            core's ENAB gate line
VBN, VCP,   from the top of each core column on m4 to a rise of its own 4 to 6 um
VBP (iref)  beyond the VGM column, up to the gap under the reference, across it over
            the mirror's top and up to the reference's own line (0.5 um wide, 1 um
            apart in the channel). VBP, whose column top is highest, turns first and
            crosses highest,
            so no m4 run meets another's rise
ENI, ENAB   on up the left margin past the core (ENI on m2, ENAB on m4 from its core
(iref)      gate line) and across the reference on m4, 40 um (ENI) and 30 um (ENAB)
            above its bottom, to their lines
IREF,       straight m2 from the tops of the reference's lines to the top edge (15.3 um,
TRIM0-5     0.8 um pitch)
VX, VFB     an m2 bridge at the tops of the two lines closes the reference's loop
IDAC1-4     not connected, until the DACs are placed
==========  ==========================================================================

The columns beside the core are in the order VBN, VCP, VBP, VGM from the core outwards, and each
m5 run leaves the core above the one before it, so no m5 run crosses another. The reference
cannot take these three lines from further up the columns on m5, because VCP's and VBP's runs
from the core cross the inner columns just above their tops, so its connections leave on m4
(Design failures, Reference bias lines through the core's runs). They cross to the reference's
lines in the gap above the mirror, because the mirror's VDD plate covers it on m4.

Each TRIM line of the reference reaches one switch gate of 0.15 um2, so the reference breaks it with
an m4 bridge just above its track. The rest of the line and the pin then join the gate only when m4
is etched. ENI's and ENAB's lines, which reach 3.5 um2 of gates at most in the reference and join
the rest of their nets only on m4, are broken the same way just below their tracks.

Shield
------

A VDD plate on m5 covers the whole filter, from 0.5 um above the macro's bottom edge to 1.6 um
below the m5 that runs down to the filter's top (300.25 x 52.65 um). It sits on the VDD ring
through eight m3 to m5 stacks, one every 40 um along the bottom side. CF's bottom plate is already
on VDD, so the plate opens no new path from the supply and only adds to CF: the extracted wiring
between VGF and VDD grew from 1.11 pF to 1.64 pF, 3.7% of CF's 14.4 pF (signoff's extraction of
the macro before and after). VGF, CF's top plate on m4, has no metal of another net above it, and
no chip wire can pass over it. The whole generator's benches run on the leaves, not on the
macro, so ``benches/generator.inc`` carries the shield's 0.53 pF from VGF to VDD as a wire load.
With it the wake-up at sf, -20 C reads 7.63 us against 7.54 us without (``signoff sim
signoff/bias.toml wake --corner sf --at temp=-20``).

Ring and substrate
------------------

The VDD ring is m3, 3 um wide, at the macro's edge. The VSS ring is m3, 3 um wide, 1 um inside
it, over a 1.2 um p+ substrate ring that is stacked to it every 20 um on the bottom and left
sides. Every leaf's outer p+ ring is strapped on m1 to the substrate ring (the core on its left
side, the filter on its bottom and right-hand end, the start-up and the mirror on their right
sides, the reference on its left side), so every leaf's VSS and the substrate are one net. VDD
reaches the ring on m4 from the mirror's plate and the filter's pin, on m1 and then m4 from the
n-well rings of the core (left-hand side) and the reference (right-hand side), and the start-up's
n-well ring joins the mirror's plate on m5. The reference's VSS straps keep clear of the heights
where ENI and ENAB cross it.

Ports
-----

=======  =========  ======  =====  ================================================
Port     Direction  Use     Metal  Place
=======  =========  ======  =====  ================================================
VDD      inout      power   m3     ring at the edge, all four sides
VSS      inout      ground  m3     ring 1 um inside the VDD ring, all four sides
ENA      input      signal  m2     left-hand edge, 57.25 um from the bottom
IOUT1-4  output     analog  m2     right-hand edge, 247.62 to 250.62 um from the bottom
TRIM0-5  input      signal  m2     top edge, 178.53 to 182.53 um from the left
IREF     output     analog  m2     top edge, 183.33 um from the left
=======  =========  ======  =====  ================================================

ENA, ENI and ENAB run on m2 in the channel, ENA lowest. ENI passes below ENAB's channel run and
outside its margin run, and ENA stops at its drop before either margin run, so that no two cross
(the script checks the order of the three drops from the start-up).

LEF
---

Magic writes the LEF with ``lef write -hide``, which obstructs each metal over the extent of the
paint left once the pins are taken out and cuts each pin out with its spacing (0.28 um on m2,
0.4 um on m3). That extent alone would leave open the margins where a layer has no paint, so
``layout/lef.tcl`` first paints a 0.1 um square of each layer's obstruction type near two opposite
corners of the macro, on the first spot along the diagonal where that layer is empty. li1 and m1
to m5 are then obstructed over the whole macro apart from the pins, and nothing is left open on
purpose.

The rings are drawn with a pin shape and label on m3's pin purpose along each side, so that every
side becomes a port of its pin. ``lef.tcl`` gives every port its direction and use from a table of
name patterns, which already holds the pins of the next release (IREF and ITH as analog outputs,
RDY and SDO as signal outputs, the register's inputs, TRIM and CODE as signal inputs). A port that
no pattern names stops ``make lef``.

``tests/test_lef.py`` reads ``build/lef/bias_top.lef`` back with ``tools/lef_check.py``. It
fails when a pin has no DIRECTION or USE, when a power or ground pin does not close a ring that
spans at least 90% of the macro each way, or when any part of li1 or m1 to m5 lies outside both
the obstructions and 0.5 um round that layer's pins. Hand-written LEFs in ``tests/cases/`` hold
one fault each.

Antenna check
-------------

signoff's drawn checks run no antenna rules. ``make antenna``, which ``make test`` runs, has Magic
extract the connectivity of the whole macro (``extract do local``, ``extract no all``, then
``extract all``) and run ``antennacheck``. Magic prints the violations only in the check's debug
mode, on standard error, and otherwise leaves them as feedback areas alone, so the script turns
debug mode on and also prints how many feedback areas the check left. ``tools/antenna.py`` prints
each violation and fails on any. It also fails when the log does not show the check starting and
finishing, holds a violation line it cannot read, or shows no violation while Magic left feedback.

The parasitic steps (capacitance, coupling, adjust, resistance) are left out. ``antennacheck`` reads
only the devices and nets of the ``.ext`` files, with its capacitance and resistance thresholds set
to infinity, and measures gate and metal areas on the layout itself, so they cannot change a ratio.
With them the check took 49 min 42 s on the macro with the reference, against about 5 minutes before
it, which left little room under the script's one-hour time-out. Without them the ``.ext`` files are
written in seconds and the run takes 7 min 43 s on the macro as now drawn (``make antenna``, one
core, beside other runs).

``tests/test_antenna.py`` draws the macro from a copy of the layout scripts with
``tests/faults/antenna_bridge_dropped.patch`` applied, which leaves out the m5 bridges of the BYP
and BYPB jogs, and runs the same check on it. It must report BYP's gate in the filter on metal4. On
the macro as now drawn it reports that gate at a ratio of 458.1 against 400, the figure that the
full extraction gave on the layout before the bridges, and nothing else (8 min 40 s with the
drawing). Because it takes as long as the check itself, ``make test`` runs it as
``make antenna-fault`` beside the configurations, and ``make pytest`` leaves it out.

With the reference placed, the check found one violation: ENAB's two gates in the reference (1 um2)
at a metal3 ratio of 401.9 against 400, from ENAB's line of the reference's full height, which
joins no other gate until m4. The line now stops at ENAB's track and is bridged on m4 below it
(Design failures, ENAB line over the antenna limit). ``make antenna`` on the final layout found
no violation and left no feedback.

Before the bridges, the check found BYP's gate (XSN, 0.3 um2) at a metal 4 ratio of 458 against 400,
from the 78 um m4 jog that reached the gate through m2 alone, and ``tools/antenna.py`` failed on
that layout. With the bridges it reports no violation and no feedback on the macro as now drawn.

Chip wire
---------

``layout/bias_top_edge.py`` draws ``bias_top_edge``: the macro and one chip wire (AGG) just outside
its boundary, on m1 to m5 at each metal's minimum width and spacing from the boundary, on every
side. On a side where a signal pin leaves, the wire leaves out that pin's metal (m2 on the left,
right and top), because a chip wire there would cut the pin off. The wire's layers join in a via stack
6 um out from the middle of each side. ``bias_top.toml`` lists the cell with its own schematic
(``cells/bias_top_edge.spice``), so signoff checks it by DRC and LVS and extracts the macro and the
wire together. With the reference in the macro, the extraction gives AGG 402 fF to VDD, 547 fF to
VSS and the substrate, 0.02 fF to ENA and to each IOUT, IREF and TRIM pin, and nothing to any inner
net.

The bench ``chip_wire`` runs the extracted cell with the loads of ``main_top``. A kit inverter
(``sky130_fd_sc_hd__inv_4``) on its own 1.8 V logic rail drives AGG up at 2 us and down at
32 us, and every output and IREF just before each edge is compared with the same current 20 us
later, with gear integration. IREF runs into 200 fF and an NMOS diode behind its probe VR5, as in
the main bench, and TRIM0 to TRIM5 are held at code 32 by six kit inverters on the macro's supply.
The row top_chip_wire holds the largest change to 0.1% at tt and ss, both at -20 C and 85 C.

======  =====  ===========================  ================================  ===================
Corner  Temp   Change 20 us after the edge  Largest excursion on the way      Largest on IREF
======  =====  ===========================  ================================  ===================
tt      -20 C  0.0000%                      3.18% (falling edge, IOUT1)       1.31% (falling)
tt      85 C   0.0000%                      2.35% (falling edge, IOUT1)       1.10% (falling)
ss      -20 C  0.0000%                      3.23% (falling edge, IOUT1)       1.24% (falling)
ss      85 C   0.0000%                      2.30% (falling edge, IOUT1)       1.03% (falling)
======  =====  ===========================  ================================  ===================

Extracted macro and wire, from ``signoff run signoff/bias_top.toml -j 2`` with the reference in
place. The excursion is the edge's charge through the rings and is printed for the record only.
Before the reference was placed, the largest excursion was 5.47% (tt, -20 C, IOUT3), and at ss,
-20 C every output was back within 0.1% 2.1 ns after the falling edge (the waveform of the same
deck, written out once by hand).
The second release's LEF let the same 1.8 V edge reach VGF through an m5 wire over the filter,
which left every output 3.35% off at tt and 3.76% at ss 20 us later (Design failures, Chip wire
over the filter).

Sign-off
--------

``signoff/bias_top.toml`` lists ``bias_top``, with the five leaf schematics under it, its layout
and its LEF, and ``bias_top_edge`` for the chip-wire bench, with no LEF. The macro's schematic
holds no ideal element: the four 200 fF wire loads of the IOUT lines to the channels and IREF's
load are in the benches (``benches/loaded_generator.inc`` and ``benches/main_top.spice``). The
bench ``main_top`` instantiates the extracted macro with the four channel replicas, holds TRIM0
to TRIM5 at code 32 with six kit inverters (``sky130_fd_sc_hd__inv_1``) on the bench's supply,
and loads IREF with 200 fF and an NMOS diode (W = 4 um, L = 2 um) behind the probe VIREF. RS is
inside the core and has no pin, so the bench reads an identical res_high_po pair (W = 1.41 um,
L = 9.15 um, two in series) fed with half of output 1's current, which is the core's branch
current.

``signoff run signoff/bias_top.toml -j 2`` on 2026-12-23, with the reference redrawn to its current
schematic, ended SIGNOFF PASS: Magic and KLayout DRC and netgen LVS of both cells, extraction, the
LEF check, the locked row top_gmr_spread and the rows top_chip_wire and top_crosstalk, with the
whole macro extracted and ENA held high by a kit inverter on the bench's supply. The gm times R
figures agree with those of the macro without the reference in every printed digit but one
(ss, -20 C, 1.98 V: +1.35% against +1.36%).

======  ============  ============  ============  ============
Corner  -20 C 1.62 V  -20 C 1.98 V  85 C 1.62 V   85 C 1.98 V
======  ============  ============  ============  ============
tt      +0.41%        +0.98%        +0.58%        +0.94%
ss      +0.68%        +1.35%        +1.52%        +1.92%
ff      -0.35%        +0.12%        -0.70%        -0.39%
sf      +0.79%        +1.53%        +1.90%        +2.34%
======  ============  ============  ============  ============

Gm times R deviation from typical, extracted macro, limit within 12%. The same bench prints IREF
at code 32, untrimmed, for the record:

======  ============  ============  ============  ============
Corner  -20 C 1.62 V  -20 C 1.98 V  85 C 1.62 V   85 C 1.98 V
======  ============  ============  ============  ============
tt      19.88 uA      20.01 uA      19.90 uA      19.99 uA
ss      17.45 uA      17.58 uA      17.46 uA      17.55 uA
ff      23.35 uA      23.49 uA      23.42 uA      23.52 uA
sf      17.28 uA      17.42 uA      17.29 uA      17.37 uA
======  ============  ============  ============  ============

top_crosstalk reads 5.82 nA at tt, 14.17 nA at ss, 3.29 nA at ff and 16.21 nA at sf (limit
20 nA), each on IOUT3. IREF moves by 1.52 to 1.65 nA at most for any pulse, at every corner.

On this machine, shared with other work, the configuration spent 125 s on Magic and KLayout DRC,
71 s on LVS and extraction of both cells and 484 s on the benches at ``-j 2``, most of it in the
crosstalk runs at four corners. The macro with the reference has twice the area it had.
