Design failures
===============

Short notes on what failed while the first cut was brought up, why, and what was changed.

Master sink low against M1
--------------------------

- **Seen:** outputs were 4% low at tt and 6% low at ss, -20 C against four times the core current
  (``.op`` of the whole generator with replica loads, schematic).
- **Cause:** M1 is a diode, so its drain sat at VGS (0.42 V) while the cascoded master sink sat near
  0.15 V. nfet_01v8_lvt at L = 4 um still has enough DIBL to make 4 to 6% of that difference.
- **Fix:** M1C, a copy of M2C, now holds M1's drain at the same VDS as M2 and the master sink.
  The master sink now matches M1 within 0.1%.

Injector on at ss, -20 C and 1.98 V
-----------------------------------

- **Seen:** the output changed 5.3% between 1.62 V and 1.98 V at ss, -20 C (main bench, schematic),
  against the specification's 1.5%.
- **Cause:** the start-up pull-up is a long pfet_01v8 in square law, so its current nearly tripled
  from 1.62 V to 1.98 V. The sense NMOS (W = 10 um) saturated at 0.76 uA, nsn rose to 0.59 V and the
  injector pulled 0.11 uA out of VBP, which unbalanced the core mirror.
- **Fix:** four series pull-up devices (0.15 to 0.4 uA) and a sense NMOS four times wider. nsn now
  stays under 5 mV and the core current moves 0.5% over the supply range at that corner.

No ss model for a 20 um long pfet_01v8
---------------------------------------

- **Seen:** ngspice stopped with ``Fatal: Pclm = -0.001 is not positive`` at the ss corner.
- **Cause:** the kit's binned model of pfet_01v8 at W = 0.42 um, L = 20 um has a negative PCLM at ss.
- **Fix:** the weak pull-up is a series stack of L = 10 um devices, which load at every corner.

``mult`` on a kit device does not multiply
------------------------------------------

- **Seen:** a scratch core with ``mult=4`` on its units ran at a quarter of the expected current.
- **Cause:** in the kit's combined models ``mult`` only scales the mismatch term. The device count
  comes from ``m``, and copies made with ``m`` share one mismatch draw.
- **Fix:** every matched device is written as repeated instances, with neither ``m`` nor ``mult``.

False operating point through RF at ff, 85 C
---------------------------------------------

- **Seen:** the ``signoff run`` of the first cut read gm times R 501% high and the outputs at
  341 uA at ff, 85 C, 1.98 V (main bench, schematic), while the same deck run by hand read +2.8%.
- **Cause:** in ngspice's HSPICE mode, which signoff sets, the .op found a false solution with VGF
  at -0.91 V and VGM at 2.98 V, 3.9 V across RF, whose res_xhigh_po body is a voltage-dependent
  expression. No dc current flows in RF in the real circuit, so the two nodes must be equal.
- **Fix:** every bench with an .op sets a nodeset on VGF and VGM (VDD - 1.1 V, or the zero-state
  values) and prints no figures when the two differ: by 1 mV in the benches with one .op, by 0.1 V
  in the zero-state and supply benches (1.1 mV of junction leakage across RF was seen in the
  zero-state bench's earlier dc sweep at tt, 85 C; a false solution is volts apart). The
  circuit is unchanged.

Supply sweep from the zero state lands on false points
------------------------------------------------------

- **Seen:** the zero-state bench's dc sweep of the supply from 0 V stopped with ``out of range for
  ^`` at tt, -20 C, 1.62 V and landed on a false point 3.5 V across RF at 1.98 V (schematic).
- **Cause:** in HSPICE mode every point of a dc sweep restarts from gmin stepping, and from the
  zero-state nodesets the RF body expression overflows or settles on a false solution.
- **Fix:** the zero-state bench now starts a 400 us transient from the zero state (every mirror gate
  at its off rail, supply up) and reads the outputs at its end, next to an .op from zero-state
  nodesets. The .op alone could not see the planted injector fault at -20 C, which the transient
  catches.

Supply bench's dc sweep broke on an unrelated change
----------------------------------------------------

- **Seen:** after the replica PMOS was rewritten with its drain on the lower node (same device,
  same junctions, same figures in the main bench), the supply bench's dc sweep stopped with ``out
  of range for ^`` at tt, -20 C; with ``noopiter`` added it printed no figures at ss and ff, -20 C,
  on false points (schematic).
- **Cause:** as in the zero-state bench, every point of a dc sweep in HSPICE mode restarts from
  gmin stepping, which the RF body expression does not survive from every start.
- **Fix:** the supply is stepped from 1.62 V to 1.98 V in 20 mV by one .op a step from the filter
  nodesets, as the main bench converges; the figures equal the dc sweep's where both ran (0.687% at
  tt, -20 C).

gm_p R left behind at fs, 85 C
------------------------------

- **Seen:** gm times R read +8.7% at fs, 85 C, 1.98 V with res and cap high, while tt, ss and ff
  stayed within +2.8% (main bench, schematic). gm_n RS held within 1% and gm_p RS moved +18.7%.
- **Cause:** the core servoes gm_n only. The replica PMOS was a short (0.35 um) lvt device, whose
  gm at fixed current moves with short-channel effects across process. Four times wider made it
  worse, since it then nearly conducts at zero VSG when hot.
- **Fix:** the replica PMOS is pfet_01v8_lvt W = 160 um, L = 1 um. gm_p RS now moves under 2% and
  gm times R stays within -0.9 to +2.1% at the four corners (extracted). The channel must use
  this pair.

False RF operating points at a few mismatch samples
---------------------------------------------------

- **Seen:** 2 to 4 of 300 fixed-seed mismatch samples (``signoff sim signoff/bias.toml mismatch
  --corner tt --samples 300``, schematic) stopped at the false-point guard (VGF - VGM up to 3.8 V), or with ``out of range`` errors from the RF body expression, whatever nodesets and
  .op strategy the benches used. One failing sample had the inner nodes of the RF string at 452 V,
  904 V and -459 V.
- **Cause:** RF was four res_xhigh_po segments in series. Their inner nodes see only the
  voltage-dependent bodies at dc, so gmin stepping can carry them to where a body's resistance
  falls to zero or below, which the kit's expression allows at hundreds of volts.
- **Fix:** RF is one straight 292 um strip (two segments still failed one sample in 300, one strip
  none), and every bench starts its .op from nodesets on VBN, VNC, VBP, VCP, VGM and VGF, from which
  the first Newton pass converges. All 300 samples now give a value, on the schematic and
  extracted.

enable_noisy_r breaks the .op of other benches
----------------------------------------------

- **Seen:** with ``set enable_noisy_r`` in the configuration's ``[spice] init``, which reaches
  every bench, the main bench stopped with ``out of range for sqrt`` at ss and fs, -20 C, and the
  mismatch bench at 18 of 300 samples (schematic).
- **Cause:** the setting turns RF's body into a noise source whose strength is the square root of
  the body resistance. A Newton pass that carries the body past about 2,300 V makes that resistance
  negative, and ngspice stops where before it went on and recovered.
- **Fix:** the setting is not used. The noise bench measures RF at 1 Hz and adds its thermal noise
  through RNZ and GRF, which carry no dc current. At tt, -20 C this gave 1.8961 nA of output noise
  from RF, against 1.8960 nA from enable_noisy_r on the same circuit.

An analysis after the guarded .op may solve its own
---------------------------------------------------

- **Seen:** while trying source stepping for the .op, three of 300 mismatch samples printed gm
  times R 100% low or 530% high although the bench's guard found VGF and VGM equal (schematic).
- **Cause:** ``ac`` and ``noise`` compute their operating point again. The guard read the first
  .op, and the second one landed elsewhere, here on a state with nearly no current.
- **Fix:** source stepping was dropped. Every analysis starts from the same nodesets with a Newton
  pass, which lands where the guarded .op did. The 300-sample records show no such outlier.

M1C out of saturation at hot crossings
--------------------------------------

- **Seen:** after MND was narrowed to raise VNC for M2 at ss, -20 C, M1C had 81 mV of VDS at sf,
  85 C, res and cap low, 42 mV short of 4 kT/q (``make crossings``, schematic).
- **Cause:** M1C sits on the diode M1, so its VDS is VBN less M1's VDS. VBN is lowest when hot,
  and VNC, from a single diode in stronger inversion, falls more slowly with temperature than VBN.
- **Fix:** MND is W = 0.75 um, which leaves at least 24 mV at every crossing and 35 mV at ss. Two
  stacked weak-inversion diodes were tried first. Their VNC falls too fast with temperature, and
  no width met both ends (-4 mV at ss, -20 C at the best one).

Saturation bench could not read extracted blocks
------------------------------------------------

- **Seen:** with the blocks extracted, the saturation bench's probes by schematic name found no
  device. After the bench was rewritten to take every MOS from the netlist, it read -1,059 mV at ss
  (``signoff run signoff/bias.toml``, four blocks extracted).
- **Cause:** extraction renumbers devices, keeps shorted dummies, and may swap a device's drain and
  source, so VDS reads negative for a device that is saturated.
- **Fix:** ``benches/saturation.py`` takes every MOS of the core, master and slaves from the netlist
  that signoff gives it, leaves out devices whose drain and source are one net (dummies), and judges
  the magnitude of VDS.

Drawn-block configurations lost the other blocks
------------------------------------------------

- **Seen:** once ``cells/bias_top.spice`` stopped including the leaf cells, the benches of the
  drawn-block configurations stopped with ``unknown subckt`` (``signoff run
  signoff/bias_startup.toml``, start-up extracted).
- **Cause:** the includes had to go, because the saturation script and the extracted runs must take
  every leaf cell from signoff's netlist and not twice. A drawn-block configuration lists only its
  own block, so signoff supplies only that one.
- **Fix:** each drawn-block configuration includes the other four blocks' schematics through
  ``[spice] include``.

Model fit fed the master from the wrong side
--------------------------------------------

- **Seen:** the first mirror run of the model bench stopped on a false operating point, with VGF
  9.6 mV from VGM and VGM at 2.53 V, above the supply (``signoff sim signoff/bias.toml model
  --corner tt``).
- **Cause:** the core run reads the master sink current as positive into the core, and the fit
  negated it before passing it to the master's test source, which then pushed 10 uA into VGM.
- **Fix:** ``model/fit.py`` passes the current as read and refuses a core current that is not
  positive. The bench's filter-gap check, which every mirror and comparison run keeps, caught it.

Supply ripple reached the outputs
---------------------------------

- **Seen:** 1 V of supply ripple behind the 10 ohm source moved each output by 2.1 to 4.7 uA at
  10 MHz and up to 24.6 uA at 100 MHz, and a 1 us step from 1.62 V to 1.98 V overshot by 2.2 to
  3.6% and took up to 145 us to come within 1% (``supply_rejection`` and ``supply_step`` benches,
  core, start-up, master and filter extracted, slaves from their schematic).
- **Cause:** the 200 fF wire estimates on VGF and VCP held both gates back from the supply, and
  VGF then recovered at the RF times CF time constant. With those loads moved to the output lines,
  VCP still lagged by 11% at 10 MHz, since MCP has only 4 to 15 uS against VCP's load to ground.
  The cascode sources then moved against VDD and drove the units' 350 fF of drain capacitance. The
  cascode's own gds, with the whole ripple across it, moved them by another 5%.
- **Fix:** a 3.6 pF MIM from VCP to VDD in the core (XCP1, XCP2), and a 28 fF MIM from each slave's
  cascode source to ground (XCR), which draws back the current that the cascode's gds lets through.
  More VCP capacitance and longer cascodes were tried first and left 2.05 to 2.25 uA/V at sf,
  -20 C. The figure is now 0.58 to 0.94 uA/V from 1 kHz to 10 MHz, and the step overshoots 0.25 to
  0.77% without leaving the 1% band (``doc/supply_rejection.rst``).

Start-up benches started from the nodesets
------------------------------------------

- **Seen:** on the 1 us ramp at ss, -20 C the first release's bench read 10.5 us, while a run from
  a true zero reads 5.8 us. VGF kicked to 2.1 V, above the supply (review of the first release,
  four blocks extracted).
- **Cause:** ``tran ... uic`` starts from the ``.nodeset`` values when a deck has nodesets (VGF
  0.52 V and VBP 0.90 V at ss), not from 0 V.
- **Fix:** startup.inc sets an explicit ``.ic`` of 0 V on the supply and on every node with a
  nodeset. Each start-up bench prints ``vdd_t0_v`` and ``vbp_t0_v``, and settle.py refuses a run
  whose first sample of any node it is given is more than 1 mV from zero.

Ready detector released the bypass with the master in triode
------------------------------------------------------------

- **Seen:** on a 300 us ramp from zero at ss the outputs settled in 78.9 us at -20 C and 132 us at
  85 C, and on the 1 ms ramp with RF at its silicon value in 25.6 us. On the 1 ms ramp at ss,
  -20 C, BYP toggled four times (review of the first release, four blocks extracted).
- **Cause:** the detector, a PMOS on VGF against one M1 unit, tripped at about a third of the
  master current. While the bypass is closed VGF equals VGM, so it reported ready with the master
  sink still in triode, and the RF C tail (138 us) then set the settling time.
- **Fix:** two detectors, each a quarter master unit at the master's length against a sink from
  VBN. One on VGM trips when the master carries under about 73% of the core current, one on VGF
  when VGF sits about 10 mV above VGM. Either one closes the bypass at once. The 100 us, 300 us and
  1 ms ramps now settle before the supply reaches 1.62 V at every corner (doc/startup.rst).

Bypass never closed again after a supply dip
--------------------------------------------

- **Seen:** after a dip to 0.9 V for 20 us the outputs were at 66% (tt) and 58% (ss, -20 C) of
  final 20 us after the return, and took 168 us and 237 us to come within 10% (review of the
  first release).
- **Cause:** CF carried VGF down with the supply, even below ground, while VGM collapsed. The
  detector on VGF still read ready, so the bypass stayed open and VGF returned 35 mV above VGM.
- **Fix:** the detector on VGM sees the master collapse and closes the bypass 10.6 us into the
  dip. The outputs now read at least 99.8% (0.9 V) and 99.3% (1.2 V) of final 20 us after the
  return at every corner.

First detector sinks tripped too early
--------------------------------------

- **Seen:** with sinks of 1.6 and 1.8 M1 units (80% and 90% of a quarter master unit) the master
  detector tripped at 86% and 92% of the core current and the filter detector at 2.1 mV and 0.7 mV
  above VGM (``signoff sim signoff/bias.toml ready_trip --corner tt --samples 2 --schematic``).
  The filter detector would then have closed the bypass on its own offset.
- **Cause:** once a detector settles, its sink sits near the supply while M1 sits at the cascoded
  VDS, and nfet_01v8_lvt at L = 4 um reads about 5% more there. The NAND also trips while the
  detector node is still well above half the supply.
- **Fix:** sinks of 1.4 and 1.6 M1 units. Over 30 samples at tt, ss and ff the trip points are
  71 to 75% and 10.8 to 11.5 mV, with three sigma inside their windows.

Trip measured on the detector nodes found nothing
-------------------------------------------------

- **Seen:** the first ready_trip bench found no point where the filter detector node fell through
  half the supply, with VGF only 2.7 mV above VGM at the end of its ramp of current into VGF.
- **Cause:** the NAND's PMOS turns on long before the node reaches half the supply, so the bypass
  closed first and tied VGF back to VGM.
- **Fix:** the bench takes the trip where BYP rises through half the supply, which is the
  decision that matters.

RF at its silicon value could not be set by alterparam
------------------------------------------------------

- **Seen:** ``alterparam sw_sky130_fd_pr__res_xhigh_po_rs = ...`` stopped with ``parameter ... not
  found``, and a later plain ``.param`` of the same name left RF unchanged (startup_slow_rf, ss,
  schematic, and small ngspice decks).
- **Cause:** the kit defines the sheet resistance with a GAUSS term. ngspice keeps such a
  parameter as text, finds it for neither ``alterparam`` nor a plain redefinition, and cannot let
  a redefinition refer to the old value.
- **Fix:** startup_slow_rf.spice writes the parameter again with a GAUSS term of its own, from the
  kit's three resistor corners times ``rf_scale``, and startup.inc sets ``rf_scale`` by
  ``alterparam``. RF moves from 2.510 to 2.819 MOhm at ss, -20 C.

No sample at t = 0
------------------

- **Seen:** the first true-zero run failed settle.py's check with VDD at 1.6 mV in the first
  sample, on the 1 us ramp (startup_fast, ss, schematic).
- **Cause:** under ``uic`` ngspice stores its first sample after the first time step (1 ns here),
  by which time the ramp has moved.
- **Fix:** the source holds 0 V for the first 10 ns, and t0 moves with it.

Repeated last time point
------------------------

- **Seen:** settle.py refused the 300 us ramp at ss, -20 C with ``time not increasing``
  (``signoff sim signoff/bias.toml startup_ramp_300us``, start-up extracted).
- **Cause:** ngspice wrote the last time point twice.
- **Fix:** settle.py keeps the later of two samples at one time, and still refuses time that goes
  back.

Dummy gate contact too close to the tap row
-------------------------------------------

- **Seen:** the first bias_mirror layout failed Magic's DRC with 18 counts of licon.14 (poly
  contact to diffusion under 0.19 um), one at each end dummy (``signoff run
  signoff/bias_mirror.toml --only drc``).
- **Cause:** the dummies' gates are contacted below the diffusion, on the source metal, and the
  contact 0.45 um under the diffusion sat 0.155 um from the n-tap row below.
- **Fix:** the contact moved up to 0.4 um under the diffusion, 0.205 um from the tap row.

Supply drop inside the mirror array
-----------------------------------

- **Seen:** with the sources fed through the m1 ring and tap rows alone, an rc extraction of
  bias_mirror spread the four outputs over 0.026% and moved them 0.011% against the master, with
  no mismatch (trial deck of the four output currents, tt, ``parasitics = "rc"``).
- **Cause:** 90 uA of source current runs along 0.26 um wide m1 tap rows and ring sides, and the
  common centroid cancels only the linear part of the drop.
- **Fix:** an m4 plate over the cell, stacked to every tap row at every gap between fingers. The
  same run then reads 0.001% and 0.002%.

Supply ripple came back with the drawn mirror
---------------------------------------------

- **Seen:** once the master and outputs were drawn as bias_mirror, each output moved 4.0 to
  4.8 uA per volt of supply ripple at 10 MHz at sf, -20 C, and 2.5 to 3.3 uA/V at fs, 85 C,
  against 2 uA/V allowed (``signoff sim signoff/bias.toml supply_rejection --corner sf``, every
  block extracted). Outputs 1 and 4 read 0.4 to 0.8 uA/V above outputs 2 and 3.
- **Cause:** the slaves' ripple return caps (XCR) went with bias_slave, and bias_mirror had no
  ground pin to put them on. The drawn array also adds wiring from each cascode source to VDD
  (130 to 148 fF, mostly the m2 drain tracks under the m4 VDD plate) and to VGF (72 to 80 fF), on
  top of the units' own 350 fF, so the current that the cascode's gds lets through grew. The IOUT1
  track ran beside VGM (10 fF) and the IOUT4 track beside the VDD tap row (10 fF), which IOUT2 and
  IOUT3 did not.
- **Fix:** bias_mirror gains a VSS pin and a p+ substrate ring, a MIM from each cascode source to
  VSS under the array (XCR1 to XCR4), and a VSS shield track on each side of the four output
  tracks. Trials on the extracted array, with the caps' side changed in its netlist, put the best
  size at about 5.2 um at sf, -20 C and 4.4 um at fs, 85 C; 5.6 um over-cancelled at fs, 85 C
  (2.2 uA/V), 4.6 um is drawn. The worst output now reads 1.24 uA/V, at sf, -20 C, and the four
  outputs lie within 0.22 uA/V of each other at every corner (``signoff sim signoff/bias.toml
  supply_rejection``, every block extracted).

Macro wires that the leaf checks could not see
----------------------------------------------

- **Seen:** the first extraction of the macro matched 32 nets against the schematic's 34, with VBN
  joined to VCP and BYP joined to BYPB (``signoff extract signoff/bias_top.toml bias_top``).
- **Cause:** the wiring script checked each new wire against the leaf's own metal only, not against
  the macro's other wires. The core's VCP run left the core below its VBN run and crossed the VBN
  column on m5, and BYP's m2 escape from the filter ran up through the via stack of BYPB, whose
  gate contact sits in line with it.
- **Fix:** the VCP run leaves the core first and the VBN stack is placed a pitch below it, which
  the script now asserts, and BYP leaves the filter downwards and comes round its end.

Start-up benches ran their final values in power-down
-----------------------------------------------------

- **Seen:** once ENA was commanded by a source in startup.inc, startup_fast read RF as 6.3 kOhm
  instead of 2.2 MOhm and printed no settling time (``signoff sim signoff/bias.toml startup_fast
  --corner tt --schematic``).
- **Cause:** the command source had no dc value, so the ``.op`` that gives the final values took
  its value at t = 0, which holds ENA low. The bypass was then closed and the outputs off.
- **Fix:** the command source carries a dc value that holds ENA high. The transient still starts
  from the true zero set by ``.ic``.

Power-down switches too narrow for the core's rows
--------------------------------------------------

- **Seen:** switches of W = 1 um (W = 2 um for XPGM) could not reach the m2 tracks of their row in
  bias_core, since every device is top-aligned to a 10 um diffusion and the tracks are spread over
  its height.
- **Cause:** a narrow device's drain stripe only meets the top track.
- **Fix:** the five switches are drawn at the rows' unit width (W = 10 um, L = 0.5 um). Their
  leakage in normal operation stays in the picoamperes, and their drain junctions add a few fF to
  nodes of several pF.

VNC shorted to RS in the first core with switches
-------------------------------------------------

- **Seen:** LVS of bias_core merged VNC with nrs, and Magic reported an m3 width error at the
  merge (``signoff run signoff/bias_core.toml --only drc,lvs``).
- **Cause:** XPNC's drain rose to m4 on m3 directly above its drain stripe, which sat under the
  nrs strap of the NMOS array.
- **Fix:** each riser moves along an m2 stub between two tracks to the nearest place that keeps
  its m3 spacing to every strap (``clear_of`` in ``layout/bias_core.py``).

Filter detector window at its limit after the power-down
--------------------------------------------------------

- **Seen:** with the power-down devices added to the start-up, ``ready_filter_trip`` read 7.17 to
  16.02 mV (mean plus and minus three sigma) at ff against its 3 to 16 mV window, where it had
  read 7.85 to 15.03 mV (``signoff run signoff/bias.toml -j 7``, 30 fixed-seed samples, every
  block extracted).
- **Cause:** the new devices change the order in which the extracted netlist draws its mismatch,
  so the 30 samples are a new draw. Its sigma at ff rose from 1.09 to 1.36 mV, within the spread
  that 30 samples give a sigma, and the window's centre at 11.9 mV left only 4 mV to the top.
- **Fix:** the filter detector's sink is 1.65 M1 units (W = 16.5 um) in place of 1.6, which moves
  the window's centre to about 9 mV. The same samples read 5.06 to 13.41 mV at worst (``signoff
  sim signoff/bias.toml ready_trip --samples 30 -j 7``).

Crosstalk between channels through the mirror's tracks
-------------------------------------------------------

- **Seen:** a 20 uA pulse (5 ns linear rise, 50 ns linear fall) into channel 1's input node moved
  IOUT2 by 160.9 nA, and by 219.1 nA for a pulse out of the node, and IOUT3 and IOUT4 by 14.0 to
  24.2 nA. Over the four channels the largest change was 220.5 nA at tt against the 20 nA of the
  crosstalk row (``signoff sim signoff/bias.toml crosstalk --corner tt -j 2``, every block
  extracted, on the mirror as first drawn).
- **Cause:** the four output tracks ran side by side across the whole cascode row, 0.26 um apart,
  with 13.4 fF between neighbours. Each cascode drain stripe lay beside another output's cascode
  source and ran on m1 under every track of its row (2.1 fF from IOUT1 to n2), and the drain tracks
  n1 to n4 ran side by side in every row (53 fF between neighbours). Trial decks without these
  capacitances read 42.5 nA, then 18.4 nA, then 6.2 nA.
- **Fix:** VSS shields between the output tracks, VDD shields between the drain tracks of every unit
  row, m1 on each stripe only at its own track, and each output's cascodes grouped beside its
  strap so that its source and output tracks are short (``doc/mirror.rst``). Neighbouring outputs
  now couple by 0.09 fF and neighbouring drain tracks by 4 to 5 fF. The largest change reads
  6.07 nA at tt, 14.67 nA at ss and 3.43 nA at ff (16.76 nA at sf).
  In the macro the shields run on beside the output wires to the edge.

Chip wire over the filter
-------------------------

- **Seen:** the second release's LEF obstructed m5 only over the macro's own m5. A 2 um m5 wire
  run along the filter over the MIM units, drawn on a copy of the macro without its shield and
  extracted with it, coupled 73.4 fF into VGF. One 1.8 V edge on it moved every output by 2.84%
  (rising) and 3.35% (falling) at tt, and 3.25% and 3.76% at ss, 20 us after the edge
  (``chip_wire`` bench on that copy, extracted, limit 0.1%).
- **Cause:** VGF is the top plate of CF on m4, with nothing above it. The edge moves VGF by about
  9 mV, which recovers only through RF times CF (about 31 us).
- **Fix:** a VDD plate on m5 covers the whole filter, and the LEF obstructs every metal over the
  whole macro. With the chip wire moved to where the new LEF allows it, just outside the boundary,
  the same bench reads no change in the printed digits (Macro, Chip wire).

Antenna ratio of BYP's gate
---------------------------

- **Seen:** Magic's antenna check of the macro found BYP's gate in the filter (XSN, 0.3 um2) at
  a metal 4 ratio of 458 against 400. signoff's drawn checks run no antenna rules, so nothing
  caught it.
- **Cause:** the m4 jog that carries BYP from the filter's end to its m5 column is 78 um long and
  reaches the gate through m2 alone, before any m5 joins the start-up's driver.
- **Fix:** the jogs of BYP and BYPB now climb to an m5 bridge 4 um from their pins, so the gate
  sees only that short piece of m4. ``make antenna`` runs Magic's check on the whole macro and
  finds no violation.

Antenna check that could not fail
---------------------------------

- **Seen:** the first ``make antenna`` passed on the layout before the bridges, which still held
  the BYP violation above.
- **Cause:** Magic's ``antennacheck`` prints its violations only after ``antennacheck debug``, and
  then on standard error. Without it, the violations were left as feedback areas that no log
  showed.
- **Fix:** the script turns debug mode on and prints the count of feedback areas, and
  ``tools/antenna.py`` reads standard error too and fails when Magic left feedback that the log
  does not explain. It then failed on the old layout with the one violation, and passes on the
  macro with the bridges.

Slow ENA edges split the power-down thresholds
----------------------------------------------

- **Seen:** with ENA through a 1 ms RC edge from a kit inverter, the outputs of the second
  release peaked at 44.0 uA at -20 C and 50.9 uA at 85 C on the rising edge (237% and 232% of
  their running value) and were still 3.7% and 52.8% from final 254 us after ENA passed
  mid-supply. On the falling edge they chattered up to 43.6 uA and 49.9 uA (236% and 227%) and the
  supply drew 139 to 152 uA more than its running value (``signoff sim signoff/bias.toml
  ena_rc_rise_1ms ena_rc_fall_1ms --corner tt --schematic`` on the unchanged design, tt).
- **Cause:** ENAB came from an inverter on ENA that switched near 0.42 VDD, while the core's PMOS
  switches XPBP, XPCP and XPGM took ENA itself and let go only near VDD less a PMOS threshold.
  Between the two the injector was free and the switches still held VBP, VCP and VGM up, so the
  two fought for hundreds of microseconds. The bypass then opened with VGF below VGM, which the
  filter detector could not see.
- **Fix:** ENA now passes one input stage with hysteresis in bias_startup, and every power-down
  switch and hold takes ENI or ENAB from it. The filter detector gained a low side, so the bypass
  closes again when VGF is about 8 mV below VGM. On the same benches with every block extracted,
  the outputs peak at 100.03% on the rising edges and 100.11% on the falling ones at every corner,
  and the rising edges settle no later than 0.95 us after mid-supply.

Low side of the filter detector over the supply budget
------------------------------------------------------

- **Seen:** the low side first drawn like the other two detectors, a quarter master unit
  (pfet_01v8 W = 20, L = 6) on VGF against its sink, raised the supply current at tt to 35.82 uA,
  over the 35 uA of the budget row ``supply_current_budget`` (``signoff sim signoff/bias.toml idd
  --corner tt``, start-up extracted).
- **Cause:** the quarter unit's sink carries about 1 uA, and the two detectors already drawn had
  left 0.5 uA of the budget.
- **Fix:** the low side runs at a sixteenth of a master unit (W = 10, L = 12 on VGF against an lvt
  sink of W = 9.5, L = 8), with both devices at twice the length so that their gate area, and their
  spread, stay those of the quarter unit. It draws 0.35 uA, and the supply current reads 34.84 uA
  at tt in the fresh-clone CI run of 2026-12-23. Its trip window reads 4.8 to 12.3 mV below VGM
  (3 sigma over 30 samples at tt, ss and ff, the same run).

Falling slow-ENA rows read from mid-supply
------------------------------------------

- **Seen:** ena_rc_fall_100us and ena_rc_fall_1ms read 44.1 us and 411.5 us at sf, -20 C against
  20 us (20.6 us and 191.8 us at best, fs, 85 C), every block extracted. Counted from the input
  stage switching, the outputs are below 10% within 0.54 us, and they peak at 100.11%.
- **Cause:** both rows count from ENA crossing half the supply, and the input stage falls at 32
  to 41% of VDD. ENA needs tau ln(0.5 VDD / threshold) to get there. The rising rows are counted
  the same way and are met only because the rising threshold (37 to 48%) lies below mid-supply.
- **Fix:** none found. Three changes to the input stage were tried, and the two rows stay in
  ``signoff/pending``. Each attempt's change and figures are kept in ``doc/attempts/``, which the
  rows' ``out_of_reach`` records name.

On the 1 ms edge the outputs take up to 6.9 us to settle after the stage switches on the way up
(sf, -20 C) and up to 0.8 us to fall below 10% on the way down. Both directions are met only if
the rising threshold is at or below 50.6% of VDD and the falling one at or above 49.0%, at every
corner and temperature. That is a band of 1.6% of VDD (26 mV at 1.62 V) that has to hold the
hysteresis and the whole spread of the switching point. As built, the rising threshold moves by
11.6% of VDD between sf, -20 C and ff, 85 C, and the plain inverter of the third attempt still
moves by 7.3%. The 100 us edge alone would allow 41.1 to 56.1%.

Each attempt changed bias_startup in a scratch copy of the project and ran the four RC benches at
sf and ff, at -20 C and 85 C, which hold the lowest and highest thresholds (``signoff sim
signoff/bias.toml ena_rc_rise_100us ena_rc_rise_1ms ena_rc_fall_100us ena_rc_fall_1ms --corner
sf,ff --at temp=-20,85 --schematic -j 2``). Every block was simulated from its schematic, because
the start-up's layout no longer matched the changed stage. The stage as built was run the same
way, at fs too, as the reference. Its schematic reads 407.0 us where the extracted blocks read
411.5 us.

1. **Narrow hysteresis.** XTH at 0.42 / 8 um in place of 4 / 1 um, the least it can hold. The
   hysteresis drops to 16 mV at sf, -20 C and 20 mV at ff, 85 C, but only the rising threshold
   comes down. The falling threshold is set by XTP against XTN alone, because XTS is off while ENI
   is high, so it stays at 33.3 to 39.8% and the falling rows read as before. The peaks stay at
   100.08% and the crowbar on the falling 1 ms edge rises from 1.9 to 3.7 uA at ff, 85 C.
2. **Thresholds raised.** XTP at 12 / 1 um and XTN at 0.42 / 8 um over a diode-connected NMOS (XTD,
   nfet_01v8 1 / 1 um) in its source, with XTH and XTS as built. Sizes alone barely moved the
   falling threshold at sf, -20 C, since XTN switches in weak inversion there and the switching
   point moves with only the logarithm of the size ratio. XTP at 12 / 4 um and XTN at 0.42 / 20 um
   gave 36.1% against 33.1% on the 100 us edge. With the source diode the falling threshold reaches
   50.6% at sf, -20 C and both falling rows are met at these corners, but the rising threshold goes
   to 54.7 to 58.3%, and above 60% at ff, 85 C. There the 1 ms run ends before the stage switches
   (63.1% on the 100 us edge), so the bench gives no figure. Every rising row then misses, reading
   up to 35.0 us (100 us) and 188.9 us (1 ms).
3. **No hysteresis.** XTH and XTS removed, and XTP at 2 / 4 um and XTN at 0.42 / 4 um over XTD at
   4 / 1 um, centred on mid-supply by a dc sweep of the stage alone (47.1 to 53.5% over the four
   points). The stage now switches at 46.2 to 53.5% of VDD, and the 1 ms rows read 80.1 us falling
   at sf, -20 C and 76.7 us rising at ff, 85 C. At sf, -20 C the stage is slow near its switching
   point and lags the 100 us edge, falling at 40.7% there, which leaves ena_rc_fall_100us at
   21.4 us. The runs carry no noise, so the chatter that a stage without hysteresis invites on a slow
   edge was not tested. No run of any attempt peaked above 100.09%.

The thresholds below are ENA where ENI crosses half the supply on the 1 ms edges, and the other
columns are the settle_us figures of the four rows (limit 20 us, schematic).

.. list-table::
   :header-rows: 1

   * - Stage
     - Corner
     - Rising / falling threshold (% of VDD)
     - rise, 100 us (us)
     - rise, 1 ms (us)
     - fall, 100 us (us)
     - fall, 1 ms (us)
   * - As built
     - sf, -20 C
     - 36.6 / 33.3
     - 0
     - 0
     - 41.9
     - 407.0
   * -
     - sf, 85 C
     - 41.8 / 36.0
     - 0
     - 0
     - 33.6
     - 329.2
   * -
     - ff, -20 C
     - 42.8 / 37.5
     - 0
     - 0
     - 29.3
     - 287.5
   * -
     - ff, 85 C
     - 48.2 / 39.9
     - 0
     - 0
     - 22.8
     - 227.3
   * -
     - fs, -20 C
     - 42.0 / 38.6
     - 0
     - 0
     - 26.9
     - 258.9
   * -
     - fs, 85 C
     - 47.3 / 41.4
     - 0
     - 0
     - 19.9
     - 189.6
   * - 1, narrow hysteresis
     - sf, -20 C
     - 34.3 / 33.3
     - 0
     - 0
     - 42.2
     - 407.1
   * -
     - sf, 85 C
     - 36.8 / 36.0
     - 0
     - 0
     - 34.0
     - 329.4
   * -
     - ff, -20 C
     - 38.3 / 37.5
     - 0
     - 0
     - 29.3
     - 287.6
   * -
     - ff, 85 C
     - 40.9 / 39.8
     - 0
     - 0
     - 23.3
     - 227.4
   * - 2, thresholds raised
     - sf, -20 C
     - 54.7 / 50.6
     - 28.2
     - 106.2
     - 8.8
     - 0
   * -
     - sf, 85 C
     - 58.3 / 57.0
     - 26.7
     - 188.9
     - 0
     - 0
   * -
     - ff, -20 C
     - 58.1 / 57.0
     - 24.5
     - 181.8
     - 0
     - 0
   * -
     - ff, 85 C
     - above 60 / 61.9
     - 35.0
     - no figure
     - 0
     - 0
   * - 3, no hysteresis
     - sf, -20 C
     - 48.7 / 46.2
     - 11.9
     - 0
     - 21.4
     - 80.1
   * -
     - sf, 85 C
     - 49.0 / 48.6
     - 4.9
     - 0
     - 4.2
     - 29.3
   * -
     - ff, -20 C
     - 51.7 / 51.2
     - 9.6
     - 39.6
     - 0
     - 0
   * -
     - ff, 85 C
     - 53.5 / 53.4
     - 11.5
     - 76.7
     - 0
     - 0

A stage referred to a matched divider was not built. It would have to watch ENA while the
generator is off, so its divider and its comparator's bias would run in standby, where the supply
current reads 17.3 nA against the 100 nA stretch. A divider drawing 100 nA would by itself take
the standby current past that stretch, and the comparator's offset would have to stay well inside
the 26 mV band.

Reference's supplies shorted on its first draw
----------------------------------------------

- **Seen:** ``signoff extract signoff/bias_iref.toml bias_iref`` reported VDD and VSS shorted
  through the substrate on the first layout of the reference, with every PMOS on a well of its own.
- **Cause:** the script drew the NMOS rows inside an n+ ring with an n-well over the whole area,
  and the PMOS rows inside a p+ ring, because it passed the rows' device type where the ring
  helper takes the tap type.
- **Fix:** the ring's tap type now follows from the rows it holds. The block matched at the next
  extraction, and Magic and KLayout DRC found nothing.

Reference bias lines through the core's runs
--------------------------------------------

- **Seen:** LVS of the macro found VBN, VCP and VBP as one net once the reference took them from
  the core's m5 columns, carried on up to the reference.
- **Cause:** VCP's and VBP's m5 runs from the core cross the inner columns just above the tops of
  those columns (VBN at 214.6 um, VCP at 252.2 um, VBP at 257.0 um from the bottom). A column
  carried on past its top meets every run from the core that passes over it.
- **Fix:** the columns keep their tops. Each line leaves its column top on m4 across the channel
  and rises to the reference, the highest first, so that no m4 run crosses another's rise. The
  macro then matched.

ENAB line over the antenna limit
--------------------------------

- **Seen:** ``make antenna`` on the macro with the reference found ENAB's gates in the reference
  (XSS and XSN, 1 um2 together) at a metal3 ratio of 401.9 against Magic's limit of 400.
- **Cause:** the reference's ENAB line ran the whole height of the block (218 um), and the line
  joins the core's ENAB gates and the start-up's driver only on m4 and m5, so while m3 is etched it
  carries those two small gates alone.
- **Fix:** ENAB's and ENI's lines run from the bottom edge, where the macro reaches them, to their
  tracks only, about half the length. The reference redrawn at its second sizes is taller, and a
  quick check (local extraction alone) then found ENAB at 505.2 from a line of 295 um. The two
  lines are now broken by an m4 bridge just below their tracks, as the TRIM lines are above theirs.

Reference loop without phase margin
-----------------------------------

- **Seen:** the first cut of bias_iref had 0.8 pF of Miller capacitance from VG to VX and 14 kohm
  in series. Its loop gain crossed unity near 1.5 MHz at -180 to -200 degrees at tt, -20 C to 85 C
  (loop opened at VFB by a voltage injection, schematic).
- **Cause:** 1/gm of XPC is near 90 kohm, so 14 kohm left the zero in the right half-plane, close to
  the crossing. The pole at VX, from RC's 0.52 Mohm and its own distributed capacitance, sits near
  1 MHz.
- **Fix:** a larger RZ and XCC. See the next note, since the voltage injection overstated the
  margin of the second cut.

Reference loop read too well by a voltage injection
---------------------------------------------------

- **Seen:** with RZ of 20 segments (0.26 Mohm) and 4.6 pF, the loop bench read 73 to 100 degrees of
  phase margin at every corner, while a start from a true zero rang for 5 us at sf, -20 C, with VX
  swinging 20 mV about VE at 0.7 MHz and IREF 5.2% over its final value (startup_fast, schematic).
- **Cause:** the bench took T = -v(vx) / v(vfb) with a voltage source in series with the pair's gate.
  Near the crossing, the gate's capacitance is comparable with RC's impedance, so the injection no
  longer sees an open circuit. Combining it with a current injection at the same break (T =
  (Tv Ti - 1) / (Tv + Ti + 2)) read 14 to 20 degrees. RZ times the 4 pF gate load of XPC and XPC2
  made a pole below the crossing.
- **Fix:** the loop bench injects both. RZ is 12 segments (0.16 Mohm), XCC 6.3 pF and the tail one
  core unit, for 58 to 91 degrees at every corner from -20 C to 85 C.

Trim mirror units without drain voltage
---------------------------------------

- **Seen:** the trim mirror's units sat at 44 mV of VDS at tt (``.op``, schematic).
- **Cause:** regular-VT cascodes need 0.66 V of VGS at 3.8 uA, so VNB (0.71 V) left almost nothing
  beneath them.
- **Fix:** lvt cascodes, and VNB from a diode twice as long (0.80 V at tt). The units now have 0.16 to
  0.23 V at every corner. A 20 um long diode was tried first and has no valid model at ss
  (``Pclm`` negative), so it is 16 um.

Reference mismatch against the trim range
-----------------------------------------

- **Seen:** over 30 fixed-seed mismatch samples at tt (schematic), IREF had 1.25% sigma and the
  amplifier 1.40 mV of offset sigma. The offset was over its 2 mV budget at three sigma, and the
  trim range bench later found the range short at the high-resistance corners (next note).
- **Cause:** beyond the core's own 0.70%, the largest parts were the CTAT copy (XPC to XPC2, one
  core unit each: 1.34%), the trim units (W = 1, L = 4 um) and the 64 um2 pair.
- **Fix:** XPC and XPC2 are two core units long, the trim units are 16 um long, and the pair is
  384 um2 a device. The offset sigma is now 0.61 mV. The output mirror (16 units against 3) gives
  the largest share after the core, 0.61%.

Trim range short at the top on the high-resistance corners
------------------------------------------------------------

- **Seen:** the trim range row read -0.87 steps at sf, 0.95 at ss and 1.04 at fs against at least
  one step (``signoff sim signoff/bias.toml iref_trim``, bias_iref from its schematic, the other
  blocks extracted). Code 63 gave 20.84 uA at sf, 21.05 uA at ss and 20.97 uA at fs at 27 C and
  1.8 V, while three sigma of IREF over 30 fixed-seed mismatch samples was 4.6%, 4.4% and 4.0%.
- **Cause:** the plan sized the range for the core's mismatch alone, about 0.8% sigma of IREF. The
  same 30 seeds at tt, every block from its schematic, read 0.79% sigma of the core current, 0.82%
  of the sum, 0.55% of the trim mirror's ratio (units of W = 1, L = 4) and 0.45% of the output
  mirror's 16 to 3 ratio, 1.29% of IREF in all.
- **Fix:** the range is 0.75 to 1.24 of the reset code's value (96 base units and a diode of 130,
  steps of 0.78%), and the trim units are longer. The row now keeps 5.1 steps at sf with 1.32%
  sigma.

IREF leaks through the reference's output units with ENA low
------------------------------------------------------------

- **Seen:** once the standby and ENA-dip benches read IREF, it carried 28.6 nA with ENA low at
  fs, 85 C, 1.62 V against the 10 nA of the rows standby_iref and supply_dip_ena_iref_off, and
  8.4 nA at ff, 85 C (``signoff sim signoff/bias.toml standby -j 2`` and the same for
  supply_dip_ena, bias_iref from its schematic, the other blocks extracted).
- **Cause:** XSP holds GP at VDD, so the sixteen output units of bias_iref sit at VSG = 0. They
  are pfet_01v8_lvt, whose leakage at the fast PMOS corner and 85 C is 28.6 nA in all, and the lvt
  cascodes on VCP pass it to IREF, since their sources sit at 1.47 V.
- **Fix:** XSR and XSI1 to XSI4, short NMOS switches on ENAB, take the output units' drains to VSS.
  IREF now reads 0.024 nA with ENA low at fs, 85 C, and the standby supply current 64.4 nA there
  (17.3 nA before bias_iref, against the 100 nA stretch).

IREF overshoots when bias_iref starts
-------------------------------------

- **Seen:** with IREF judged as a fifth output, it peaked at 122 to 126% of its running value
  about 2.5 to 3.5 us after ENA rose in the wake bench, at every corner and both temperatures,
  while the four outputs peaked at 100.03% (``signoff sim signoff/bias.toml wake -j 2``, bias_iref
  from its schematic, the other blocks extracted).
- **Cause:** in power-down VX sits at 0 V and VG, with the Miller cap's plate, at VDD, so XCC
  holds the whole supply. On wake the charge that XCC and VX's node take passes through XPC, and
  XPC2 copies it into the sum. A copy of the wake bench at tt, 85 C showed XPC at 2.06 uA against
  its settled 1.04 uA while VX rose, and IREF at 24.8 uA.
- **Fix:** XSRC opens RC and XSX lifts VX to VDD with ENI low, so XCC sits near 0 V as it does
  when running. That alone left 9.3 to 10.2% at sf, -20 C or at the hot corners, depending on the
  loop's speed, because VX still has to reach VBE through XPC. Holding XPC2 off until the
  start-up's bypass opened left 11 to 13% and IREF settled up to 27 us after a wake-up, and a
  low-pass in XPC2's gate left 17%. XCG, 10 pF on GP, slows the output mirror so that IREF rises
  after the loop has settled: overshoot now at most 0.4% on startup_fast and wake at every corner
  and both temperatures (schematic).

Reference tracks crossing in its channel
----------------------------------------

- **Seen:** LVS of the reference redrawn at its second sizes found VBP shorted to IREF and VX.
- **Cause:** the PMOS rows moved to the right of the channel, beside the trim mirror's rows, and
  both reached the channel on m2. A track from the left and one from the right at the same height
  overlapped between their lines.
- **Fix:** the PMOS rows' tracks climb to m4 outside their ring and cross the channel on m4.

Reference bias lines over the mirror's plate
--------------------------------------------

- **Seen:** LVS of the macro found VBN and VCP shorted to VDD once the reference's channel moved
  to about 175 um from the macro's left edge.
- **Cause:** the m4 runs from the core columns to the reference's lines passed over the mirror,
  whose VDD plate is on m4. The script checked the runs against the macro's own m4 only.
- **Fix:** the runs rise beside the VGM column and cross over in the gap under the reference, and
  the script checks them against every leaf's m4 too.

Antenna check too slow for CI
-----------------------------

- **Seen:** ``make antenna`` took 49 min 42 s on the macro with the reference, against about
  5 minutes before it, under a time-out of one hour and a CI aim of 30 minutes in all.
- **Cause:** the script ran every extraction step before ``antennacheck``, and the parasitic ones
  (capacitance, coupling, adjust, resistance) took most of the time on the larger macro. The check
  uses none of them, since it reads only devices and nets from the ``.ext`` files and measures
  its areas on the layout.
- **Fix:** connectivity extraction alone (``extract no all``), with debug mode on as before. The
  planted fault of ``tests/faults/antenna_bridge_dropped.patch`` still gives BYP's gate at 458.1
  against 400, as the full extraction did, and the clean macro runs in 7 min 43 s.

Zero-state start with the reference extracted
---------------------------------------------

- **Seen:** in the CI run of 2026-12-23 (fresh clone), every zero-state run stopped on ``.ic syntax
  error`` once bias_iref was simulated from its extraction. With the missing nodes taken out of
  the initial conditions, the deck runs but stops at its own start check: VG starts 54 mV from
  VDD against the 50 mV allowed (``signoff sim signoff/bias.toml zero_state --corner tt,ss``).
- **Cause:** RZ's and RC's inner nodes have no names in the extracted netlist. A braced value on a
  missing node does not parse in ngspice, and left out they start at 0 V, which pulls VG and XCC's
  plate down in the first step.
- **Fix:** ``layout/bias_iref.py`` labels every inner node of RC and RZ on its m1 join (r1 to r39,
  z1 to z11), so Magic names them as the schematic does, and the zero state starts them at their
  rails again (``signoff sim signoff/bias.toml zero_state --corner tt``: 99.995% for the outputs and
  99.9997% for IREF, bias_iref extracted). In the same CI run one ready_trip mismatch sample at ss
  (sample 8) ended in ngspice's transient fallback with the bypass closed. Nodesets on bias_iref's
  PMOS gates in ``benches/op_start.inc`` moved the failure to another sample (sample 4, with VG and
  GP set 0.69 V below VDD, where ss at -20 C has them 0.81 to 0.83 V below), so they went into
  ``benches/ready_trip.spice`` alone at 0.75 V below VDD, and that bench's fallback now runs 300 us
  from power-up, past the filter's settling, instead of ngspice's default 10 us, which ended with
  the bypass closed. Sample 8 read 72.47% through the 300 us fallback and 72.78% through the
  nodesets, and 7.62 mV and 7.27 to 7.29 mV for the filter detector either way, and ``signoff sim
  signoff/bias.toml ready_trip --corner ss`` measured all 30 samples with no fallback (66.1 to
  77.3%, 5.65 to 12.88 mV, 4.87 to 11.77 mV).

CI time with the reference
--------------------------

- **Seen:** ``.ci/run`` on a fresh clone took 41 min 50 s on 8 cores once bias_iref was in the
  generator, against 30 minutes set for CI and 15 min 6 s in the second release. ``signoff run
  signoff/bias.toml`` was the whole of the excess: its ngspice runs took about 17,000 CPU seconds
  and kept all eight cores busy, and the other configurations ended long before it.
- **Cause:** every bench simulates the whole generator, and extracted bias_iref adds 496 MOS
  devices (289 trim and sum units, 133 matching dummies) to the 431 of the other blocks, so each
  run of a bench costs about twice what it did.
- **Attempts:** (1) the trim bench, the longest command bench, ran last and alone for four minutes;
  it now stands ahead of the project's other rows and overlaps them. (2) The start-up benches ran an
  op and an ac analysis whose results only RF at its silicon value uses; they now run only then
  (same figures at tt, ``signoff sim signoff/bias.toml startup_fast --corner tt``). With both, CI
  took 40 min 24 s, and 46 min 14 s on the next fresh clone, with the same figures. The ngspice KLU
  solver read one ready-trip sample 9% faster (32.4 s against 35.7 s) but took another path to its
  operating point, and was not adopted.
- **Fix:** not made. Meeting 30 minutes needs about a fifth less simulation, which fewer rows,
  corners or samples, or looser tolerances, must not give. What is left is fewer, larger trim
  units in bias_iref, which means a new trim array and layout.
