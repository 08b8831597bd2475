Macro
=====

``bias_top`` is the whole generator drawn as one macro. ``layout/bias_top.py`` places the four
leaf blocks as references to their own GDS in ``build/gds/`` and joins them with straight wires on
fixed tracks, so the leaves inside the macro are exactly the ones signed off by their own
configurations. ``make layout`` writes ``build/gds/bias_top.gds`` after the leaves, and ``make lef``
has Magic write ``build/lef/bias_top.lef`` (``layout/lef.tcl``).

.. image:: layout_bias_top.png

Placement
---------

The macro is 330.25 x 319.50 um (105,515 um2). The leaves are placed 15 um inside the edge:

- bias_filter lies along the bottom edge, turned by 90 degrees, with its pins at the right-hand
  end.
- bias_startup sits over that end, 14 um above the filter.
- bias_mirror sits over the start-up, 14 um above it, against the right-hand edge, so that its
  output tracks run straight out of that edge.
- bias_core stands at the left, above the filter, with a channel of about 55 um between it and
  the mirror.

The strip above the mirror, about 150 um wide and 55 um high on the top edge, is left free for
the trimmed reference block.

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
            because BYPB's gate contact sits in line with it
IOUT1-4     straight m2 from the ends of the mirror's output tracks to the right-hand edge,
            four alike (17.6 um each, 0.76 um pitch)
ENA         m2 from the left edge along the channel 3 um above the filter to an m5 drop
            from the start-up's ENA track near its left end; it reaches the start-up alone
ENI         from the start-up's ENI track down a second m5 drop, back along the channel
            6 um above the filter and up the left margin on m2 (x = 10.5 um) to the core's
            ENA gate line
ENAB        from the start-up's ENAB track down a third m5 drop, back along the channel
            9 um above the filter and up the left margin inside ENI (x = 12 um) to the
            core's ENAB gate line
==========  ==========================================================================

The columns beside the core are in the order VBN, VCP, VBP, VGM from the core outwards, and each
m5 run leaves the core above the one before it, so no m5 run crosses another.

Ring and substrate
------------------

The VDD ring is m3, 3 um wide, at the macro's edge. The VSS ring is m3, 3 um wide, 1 um inside
it, over a 1.2 um p+ substrate ring that is stacked to it every 20 um on the bottom and left
sides. Every leaf's outer p+ ring is strapped on m1 to the substrate ring (the core on its left
side, the filter on its bottom and right-hand end, the start-up and the mirror on their right
sides), so every leaf's VSS and the substrate are one net. VDD reaches the ring on m4 from the
mirror's plate and the filter's pin, on m1 and then m4 from the core's n-well ring, and the
start-up's n-well ring joins the mirror's plate on m5.

Ports
-----

=======  =========  =====  ================================================
Port     Direction  Metal  Place
=======  =========  =====  ================================================
VDD      supply     m3     ring at the edge, every side
VSS      ground     m3     ring 1 um inside the VDD ring
ENA      input      m2     left-hand edge, 57.25 um from the bottom
IOUT1-4  output     m2     right-hand edge, 248.06 to 250.35 um from the bottom
=======  =========  =====  ================================================

ENA, ENI and ENAB run on m2 in the channel, ENA lowest. ENI passes below ENAB's channel run and
outside its margin run, and ENA stops at its drop before either margin run, so that no two cross
(the script checks the order of the three drops from the start-up).

Sign-off
--------

``signoff/bias_top.toml`` lists ``bias_top`` alone, with the four leaf schematics under it, its
layout and its LEF. The macro's schematic holds no ideal element: the four 200 fF wire loads of
the IOUT lines to the channels are in the benches (``benches/loaded_generator.inc`` and
``benches/main_top.spice``). The bench ``main_top`` instantiates the extracted macro with the four
channel replicas. RS is inside the core and has no pin, so the bench reads an identical
res_high_po pair (W = 1.41 um, L = 9.15 um, two in series) fed with half of output 1's current,
which is the core's branch current.

``signoff run signoff/bias_top.toml -j 4`` on 2026-12-22 ended SIGNOFF PASS: Magic and KLayout
DRC, netgen LVS, extraction, the LEF check and the locked row top_gmr_spread, with the whole macro
extracted and ENA held high by a kit inverter (``sky130_fd_sc_hd__inv_1``) on the bench's supply.

======  ============  ============  ============  ============
Corner  -20 C 1.62 V  -20 C 1.98 V  85 C 1.62 V   85 C 1.98 V
======  ============  ============  ============  ============
tt      +0.41%        +0.98%        +0.58%        +0.94%
ss      +0.68%        +1.36%        +1.52%        +1.92%
ff      -0.35%        +0.12%        -0.70%        -0.39%
======  ============  ============  ============  ============

Gm times R deviation from typical, extracted macro, limit within 12%. At tt the macro reads within
0.005 points of the whole generator with its blocks extracted one by one (``signoff sim
signoff/bias.toml main --corner tt``). Moving the IOUT wire loads from the schematic to the
benches left the main figures at tt and the supply rejection at sf unchanged in every printed
digit. No other row of the whole generator has been run on the macro.
