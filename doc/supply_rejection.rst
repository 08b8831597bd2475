Supply rejection
================

Supply ripple must not reach the four outputs. By design every PMOS of the output path is
referred to VDD: CF returns VGF to VDD, so the unit gates follow the supply above the RF times CF
corner (1.1 to 1.8 kHz), and the diode MCP holds VCP one VSG below VDD, so the cascode gates follow
it too. What remains comes from nodes that are tied to ground instead, or that follow VDD only
partly. Since the outputs feed the channels' input pairs, which sit on ground, every output node
itself is one of them.

The ``supply_rejection`` bench drives the supply with 1 V of ac behind the 10 ohm source, loads
every output with its replica pair and the 200 fF wire load of its line, and prints the output
current per volt of source ripple for each output at 1 kHz, 100 kHz, 1 MHz and 10 MHz. The peak
from 1 kHz to 10 MHz is the judged figure (``supply_rejection`` at most 2 uA/V, and
``supply_rejection_stretch`` at most 1 uA/V), and the peak up to 100 MHz is printed for reading.
The bench refuses an operating point with VGF and VGM more than 1 mV apart. The
``supply_step`` bench steps the supply from 1.62 V to 1.98 V in 1 us and prints the overshoot above
the final value and the time until the output stays within 1% of it. No row judges it.

The fix
-------

Two capacitors cut the two paths that carried most of the ripple at 10 MHz.

- **XCP1, XCP2 in the core:** two 30 x 30 um MIM units (3.6 pF) from VCP to VDD, bottom plate on
  VDD, drawn above the core's n-well ring (``layout/bias_core.py``). MCP has only 4 uS (ss, -20 C)
  to 15 uS of conductance, so above a few hundred kHz VCP's load to ground (the cascode gate-drain
  overlap to the outputs, the VCP branch sink, the injector drain and the wiring) held it back, by
  11% of the ripple at 10 MHz at sf, -20 C. The cascode sources then moved against VDD and the
  ripple reached the units' drain capacitance, about 350 fF an output. VCP now follows within
  0.8%. The core is clean in DRC, matched in LVS and meets ``core_gmr_spread`` (``signoff run
  signoff/bias_core.toml -j 2``), and grows from 95 x 202 um to 95 x 236 um.
- **XCR1 to XCR4 in bias_mirror:** one MIM from each output's cascode source (n1 to n4) to
  ground, top plate on the node, 4.6 x 4.6 um each. The output sits on its replica, which is tied
  to ground, so the whole ripple appears across the cascode. Its gds (17 uS against 266 uS of gm
  and 55 uS of gmbs at sf, -20 C, where VSD is 0.31 V) lets the source move about 5% of the ripple
  against VDD, and the units' drain capacitance and the array's wiring to VDD and VGF (about
  600 fF a node in the drawn array) turn that into output current. The cap draws the opposite
  current out of the node, since the node carries about 95% of the ripple against ground. It also
  takes back the smaller direct path of the cascode's drain junction and gate-drain overlap. The
  mirror has a VSS pin and a substrate ring for these caps, and the four output tracks lie between
  two VSS shields, so that no output track runs beside VGM or the VDD tap row.

XCR is a cancellation, so its best value moves with the cascode's gds over gm. On the extracted
mirror the best side is about 4.4 um at fs, 85 C and 5.2 um at sf, -20 C (trial decks with the
side changed in the extracted netlist). At 5.6 um fs, 85 C read 2.2 uA/V, and 4.6 um, as drawn,
leaves both ends under 1.3 uA/V. The first form of this fix, while the outputs were still the
schematic bias_slave cells, used 3.6 x 3.6 um (28 fF) a slave, and the drawn array needs more
because its wiring adds about 200 fF from each node to VDD and VGF.

Paths at 10 MHz
---------------

Each share was taken with a trial deck, the bench's own deck from the run named below with one
change, run by ``ngspice -b``. The share is the base figure less the figure with the change. The
shares are not additive, since the paths differ in phase. Figures are output 1 in uA/V at sf,
-20 C and 1.62 V (the worst case before the fix), with the core, start-up, master and filter
extracted and the slaves from their schematic.

==================================================  ======================  ======  =====
Path                                                Trial change            Before  After
==================================================  ======================  ======  =====
base figure                                         none                    4.66    0.86
VCP load to ground                                  1 uF from VCP to VDD    2.48    0.13
slave cascode drain junction to its n-well          ad and pd set to 0      0.22    0.06
slave unit drain junctions                          ad and pd set to 0      0.25    0.04
core, master and filter through VGF                 1 uF from VGF to VDD    -0.80   0.00
XCR, against the cascode gds path                   XCR left out                    -1.49
200 fF wire loads on VGF and VCP (first release)    loads put back          +8.69
==================================================  ======================  ======  =====

"Before" is the core without XCP1 and XCP2, the slaves without XCR, and the wire loads on the four
output lines (run ``signoff sim signoff/bias.toml supply_rejection -j 2 --out
build/work/psrr_all0``, made before XCP and XCR were added). "After" is ``make
supply-rejection``. Left out, XCR would raise the figure by 1.49 uA/V, and with XCP alone the base
figure was 2.36 uA/V. The last row puts the first release's 200 fF loads from VGF and VCP to ground
back in place of the output loads. At tt, -20 C the same trials read 3.11 and 0.62 for the base and
1.72 and -0.01 for VCP.

Before the fix the VGF share is negative, because the small ripple left on VGF by its junction and
body loads to ground is in part opposite in phase to the other paths. At 1 kHz the same VGF trial
reads 0.17 against 0.69 uA/V at sf, -20 C, so the core's own supply rejection through the master,
VGM and RF sets the figure from 1 kHz to about 1 MHz, and now the peak at the cold corners.

Figures
-------

Run: ``make supply-rejection`` on 2026-12-22 (``signoff sim signoff/bias.toml supply_rejection
supply_step -j 2 --out build/supply_rejection``), with the core, start-up, filter and mirror
extracted. Every corner runs at its own supply (tt 1.8 V, ff 1.98 V, the others 1.62 V). Each
figure is the largest of the four outputs, which lie within 0.22 uA/V of each other. Figures in
uA/V. "Slaves" is the same bench before the mirror was drawn, with XCR in schematic slaves.

=======  ====  =====  =======  =====  ======  ==============  ===============  ===============
Corner   Temp  1 kHz  100 kHz  1 MHz  10 MHz  Peak to 10 MHz  Peak to 100 MHz  Slaves, 10 MHz
=======  ====  =====  =======  =====  ======  ==============  ===============  ===============
tt       -20   0.54   0.78     0.81   0.63    0.81            11.68            0.62
tt       85    0.38   0.55     0.57   0.43    0.58            11.60            0.64
ss       -20   0.71   0.93     0.95   1.03    1.03            13.56            0.73
ss       85    0.43   0.56     0.57   0.37    0.58            12.96            0.63
ff       -20   0.47   0.77     0.79   0.61    0.79            10.04            0.63
ff       85    0.35   0.59     0.60   0.48    0.62            10.23            0.61
fs       -20   0.49   0.64     0.66   0.64    0.67            11.69            0.80
fs       85    0.36   0.47     0.49   0.83    0.83            12.13            0.94
sf       -20   0.77   1.01     1.03   1.24    1.24            14.11            0.86
sf       85    0.45   0.59     0.59   0.37    0.61            13.16            0.58
=======  ====  =====  =======  =====  ======  ==============  ===============  ===============

The 2 uA/V row is met at every corner, with 0.76 uA/V to spare at sf, -20 C. The 1 uA/V stretch
row is missed at sf, -20 C (1.24 uA/V, at 10 MHz) and ss, -20 C (1.03 uA/V), and stands in
``signoff/pending``. At both corners the core's own rejection through VGM already gives 1.0 uA/V
from 100 kHz to 1 MHz, so the cancellation alone cannot bring them under 1 uA/V. Every peak up to
100 MHz lies at 100 MHz, where the curves still rise. The first release's arrangement (200 fF on
VGF and VCP, no output loads, no XCP or XCR) read 5.58 to 13.34 uA/V at 10 MHz and 43 to 85 uA/V
at 100 MHz with this bench (trial decks as above).

.. image:: supply_rejection.png

The plot is the largest of the four outputs at each corner and temperature, from the drawn-mirror run
(``tools/supply_rejection_plot.py``). The grey line is the 2 uA/V limit and the dotted line
10 MHz.

Shielded mirror
---------------

The mirror's track plan against channel crosstalk (``doc/mirror.rst``) added VDD shields between
the drain tracks and took m1 off the stripes that passed under other tracks. Each cascode source
n1 to n4 now has 178 to 211 fF of wiring to VDD (130 to 149 fF before), 45 to 66 fF to VGF (72 to
81 fF), and 7.1 to 8.2 fF of wiring to VSS besides its cap (5.4 to 5.6 fF). XCR is unchanged.
Run: ``signoff sim signoff/bias.toml supply_rejection -j 2 --out build/work/psrr_all``, every block
extracted, the largest of the four outputs in uA/V:

=======  ====  =====  =======  =====  ======  ==============  ===============
Corner   Temp  1 kHz  100 kHz  1 MHz  10 MHz  Peak to 10 MHz  Peak to 100 MHz
=======  ====  =====  =======  =====  ======  ==============  ===============
tt       -20   0.53   0.76     0.76   0.56    0.76            8.42
tt       85    0.37   0.54     0.56   0.66    0.66            8.66
ss       -20   0.71   0.92     0.93   0.74    0.93            9.94
ss       85    0.42   0.54     0.56   0.61    0.61            9.72
ff       -20   0.44   0.70     0.70   0.60    0.70            7.15
ff       85    0.34   0.57     0.60   0.64    0.64            7.51
fs       -20   0.48   0.63     0.65   0.89    0.89            8.84
fs       85    0.35   0.46     0.48   1.12    1.12            9.57
sf       -20   0.77   1.00     1.00   0.93    1.01            10.42
sf       85    0.44   0.57     0.58   0.52    0.60            9.82
=======  ====  =====  =======  =====  ======  ==============  ===============

The 2 uA/V row is met everywhere. The worst point moves from sf, -20 C (1.24 uA/V) to fs, 85 C
(1.12 uA/V, at 10 MHz), because the best side of XCR has moved apart at the two ends: below 4.2 um
at fs, 85 C (4.4 um before) and above 5.0 um at sf, -20 C (5.2 um before). We have not traced
which of the wiring changes moves each end. The stretch row is met at ss, -20 C (0.93 uA/V) and
missed at fs, 85 C and at sf, -20 C, where the core's own path gives 1.00 uA/V at 1 MHz whatever
XCR does. Trial decks with XCR's side changed in the extracted netlist of this run (``ngspice -b``)
read:

=============  ==================  ==================================
XCR side (um)  fs, 85 C, peak      sf, -20 C, peak (10 MHz)
=============  ==================  ==================================
4.2            0.68                1.30 (1.30)
4.4            0.89                1.11 (1.11)
4.6, as drawn  1.12                1.01 (0.93)
5.0            1.62                1.01 (0.67)
=============  ==================  ==================================

No side brings both corners under 1 uA/V, and 4.4 um would only trade the two worst points, so
XCR stays at 4.6 um.

Supply step
-----------

The step runs at each corner's own temperature. "First release" and "before" are trial decks (the
``supply_step`` deck with the cells of the "before" run above, and with the first release's wire
loads put back), and "slaves" is the run with XCR in schematic slaves, all with the other blocks
extracted. "Mirror" is ``make supply-rejection`` above, every block extracted. No row judges the
step.

=======  ====  =================  =====================  =====================  =====================
Corner   Temp  First release      Before                 Slaves                 Mirror
               overshoot, 1%      overshoot, 1%          overshoot, 1%          overshoot, 1%
=======  ====  =================  =====================  =====================  =====================
tt       27    2.70%, 95.6 us     0.50%, never outside   0.39%, never outside   0.66%, never outside
ss       -20   3.50%, 141.4 us    0.88%, never outside   0.70%, never outside   1.02%, 6.3 us
ff       85    2.17%, 61.3 us     0.31%, never outside   0.25%, never outside   0.48%, never outside
fs       -20   3.11%, 131.3 us    0.59%, never outside   0.46%, never outside   0.79%, never outside
sf       -20   3.63%, 145.2 us    0.97%, never outside   0.77%, never outside   1.10%, 16.4 us
=======  ====  =================  =====================  =====================  =====================

The long tail of the first release was the VGF wire load. 200 fF to ground against 14.4 pF to VDD
left VGF 1.4% of the step behind the supply, and RF times CF (90 to 140 us) then took it back. The
output's dc change over the step is 0.38 to 0.83%. On the drawn mirror the overshoot is about
0.3 points higher than with the schematic slaves, and at ss and sf, -20 C it leaves the 1% band
for 6.3 and 16.4 us. We have not traced which of the array's parasitics adds it.

Other rows after the change (slaves)
------------------------------------

``signoff sim signoff/bias.toml supply_rejection supply_step main noise supply loop idd saturation
startup_fast -j 2 --out build/work/reg2`` at every corner (core, start-up, master and filter
extracted, slaves from their schematic) met every row: gm times R -0.88 to +3.11%, noise 5.6 to
7.5 nA, supply change 0.36 to 0.81%, loop gain 0.46 to 0.47, supply current 33.0 uA at tt,
saturation margin 34.9 mV at ss, start-up on the 1 us ramp 5.2 to 10.2 us with at most 0.07%
overshoot. ``signoff sim signoff/bias.toml model --corner tt`` reads 0.14% against the model, and
``signoff sim signoff/bias.toml zero_state startup_slow --corner ss`` reads at least 99.999% from the
zero state and 4.7 us on the 1 ms ramp. ``signoff run`` of the four drawn-block configurations
passes. The mismatch bench, the other corners of the slow ramp and zero-state benches, and a full
``signoff run signoff/bias.toml`` were not run after the change.

Attempts
--------

Before XCR, three changes were tried against the 2 uA/V row, which XCP alone left at 2.15 uA/V
(ss, -20 C) and 2.36 uA/V (sf, -20 C) (trial decks as above):

1. More capacitance on VCP. 8 pF read 2.25 uA/V and an ideal 1 uF 2.22 uA/V at sf, -20 C on the
   schematic (2.18 uA/V extracted), so VCP was no longer the limit.
2. Longer PMOS cascodes. At L = 1 um in the slaves, the master and the core (same current
   density) with 4 pF on VCP, sf, -20 C read 2.05 uA/V at 10 MHz but 1.25 uA/V at 1 kHz, because
   the longer cascodes take VSD from M3 and M4 at 1.62 V (schematic).
3. The slave cascode alone at L = 0.75 or 1 um, or at W = 20 um, read 2.47 to 2.87 uA/V with 2 pF
   on VCP (extracted), since its VSG then differs from that of the master's cascode.

XCR, the fourth, met both rows with schematic slaves. With the drawn mirror, XCR1 to XCR4 meet
the 2 uA/V row but not the stretch row at sf and ss, -20 C (figures above). The whole
generator with the drawn mirror met every row of ``signoff run signoff/bias.toml --only spec -j 5``
on 2026-12-22.

With bias_iref in the generator, extracted with the other blocks, the fresh-clone CI run of
2026-12-23 read 1.34 uA/V at sf, -20 C at worst (0.69 uA/V at best), against 1.18 uA/V at fs,
85 C before bias_iref. The 2 uA/V row is met and the stretch row stays missed. The share that
bias_iref adds, through the core lines VBP and VCP that it loads, was not split out.
