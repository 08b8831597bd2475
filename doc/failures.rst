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
