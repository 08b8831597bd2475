# addax-bias: constant-gm bias generator for a SiPM readout chip (SKY130)

A shared bias generator for a multichannel SiPM readout chip in SKY130. Each channel's input stage
is a self-biased NMOS/PMOS pair whose input resistance is 1/(gm_n1 + gm_p1). This IP feeds the
channels from a beta-multiplier (constant-gm) core, so that (gm_n1 + gm_p1) times the core's
res_high_po resistor holds within 12% of typical over process, supply (1.62 to 1.98 V) and
temperature (-20 to 85 C). It delivers four cascoded 20 uA PMOS outputs. ENA (1.8 V CMOS) runs the
generator when high and turns every branch off when low, through one input stage with hysteresis
(`doc/power_down.rst`).

Every block is transistors, written by hand in ngspice SPICE and sized from gm/ID tables swept from
the kit. The core, the start-up, the filter, the mirror (master and outputs) and the trimmed
reference are drawn by a gdstk script and signed off on their extracted layouts. A Verilog-A model, fitted at each corner from runs of the
blocks, agrees with the whole transistor generator within 0.2% (model against the extracted
blocks, `signoff run signoff/bias.toml` on 2026-12-22). `doc/datasheet.md` is the
datasheet. `signoff/pending` lists what is still open: the supply rejection, wake-up and
supply-current budget stretch rows, two rows of ENA falling through a slow RC edge, and the parts
of the third release that are not built yet.

The two falling slow-ENA rows count from ENA crossing mid-supply, while the input stage falls at
32 to 41% of VDD. Three recorded attempts on the stage (`doc/attempts/`) did not meet them without
losing the rising rows, so they stand in `signoff/pending` as missed, with their best figures.
Counted from the stage switching, the outputs are off within 0.54 us (Power-down, section Slow ENA
edges).

The third release adds a trimmed absolute reference (bias_iref), a 6-bit threshold DAC for each
channel (bias_dac), RDY, and a serial register (bias_ctrl, SystemVerilog through the kit's stock
OpenROAD flow). Their locked limits are in `signoff/` (`bias_iref.limits.toml`,
`bias_dac.limits.toml`, and `bias_modes.limits.toml`, which `signoff/bias.toml` includes).
bias_iref is built, drawn and placed in the macro: IREF is 20 uA within 0.3% after one trim at
27 C and 1.8 V, and within 0.7% from -20 C to 85 C and 1.62 to 1.98 V at every corner
(`doc/iref.rst`). Until the register exists, TRIM0 to TRIM5 are pins of the macro, and IDAC1 to
IDAC4 stay inside it for the DACs. bias_dac and bias_ctrl are not built yet, so their rows, cells
and the register's planted fault stand in `signoff/pending` as not built, and the project has no
logic, flow or logic bench yet.

## Block diagram

```
            VDD ----+-------------------+---------------------------+
                    |                   |                           |
            +-------+-------+   +-------+------+          +---------+-------------+
            |  bias_core    |   | bias_startup |          | bias_mirror           |
            |  beta-mult.   |   | sense, VBP + |          | one common-centroid   |
            |  M1:M2 = 1:4  |<--| VCP injector,|          | array: the master (2  |
            |  lvt mirror + |   | master and   |          | units, lvt cascode,   |
            |  cascodes, RS |   | filter ready |          | diode on VGM) and the |
            |  master sink  |   +------+-------+          | four outputs (4 units |
            |  MS in the M1 |          | BYP/BYPB         | and an lvt cascode    |
            |  array        |          v                  | each, ripple caps)    |
            +--+----+----+--+   +--------------+          +--+-----+---+---+---+--+
               |    |    |      | bias_filter  |   VGF       |     |   |   |   |
              VBN  VCP  VGM --->| RF xhigh_po  |-------------+     IOUT1..IOUT4 (20 uA)
               |    |    |      | CF MIM 14 pF |             |     to the channels' input
               |    |    |      | bypass gate  |             |     pairs (replica loads in
               |    |    |      +--------------+             |     every bench)
               |    |    +-------------- VGM (master sink) --+
               |    +----------------------- VCP ------------+
               +-----> start-up sense
```

Cells (`cells/`, one subcircuit a file): `bias_core`, `bias_startup`, `bias_filter`,
`bias_mirror`, `bias_iref`, and `bias_top` above them (`bias_open` brings the core's SINK out for benches that
read or open the loop). The pins of `bias_top` are VDD, VSS, ENA, IOUT1 to IOUT4, IREF and TRIM0 to
TRIM5. ENA reaches the start-up alone, whose input stage with hysteresis makes the internal
enables ENI and ENAB, and the core holds the power-down switches. The master sink MS sits in the core, so that M1, M2 and MS share one common-centroid array. bias_mirror holds the diode-connected master, which sinks into MS through
VGM, and the four outputs in one array, so only IOUT1 to IOUT4 leave the macro
(`doc/mirror.rst`).

## Channel input pair

The figures assume that each channel's input pair is the replica in `benches/replica_pair.spice`,
and the channel must use exactly this pair:

| Device | Type | W / L (um) | Fingers | Bulk |
|---|---|---|---|---|
| PMOS, diode, output current into its source | sky130_fd_pr__pfet_01v8_lvt | 160 / 1 | 16 | its source |
| NMOS, diode, below the PMOS | sky130_fd_pr__nfet_01v8_lvt | 320 / 4 | 32 | VSS |

The core servoes gm_n only. gm_p tracks RS because the PMOS is long enough (1 um) that
short-channel effects do not move it across process. A 0.35 um PMOS moved gm times R by +8.7% at
fs, 85 C (`doc/design_review.rst`, D1).

## Results

From the CI run on a fresh clone on 2026-12-23 (`.ci/run`, which ran `signoff run
signoff/bias.toml -j 8` among the rest), with every drawn block, bias_iref included, extracted
from its layout, the filter shield's 0.53 pF on VGF as a wire load, TRIM held at code 32 by kit
inverters, and ENA held high by a kit inverter wherever a row is not about power-down. Worst
value over the corners tt (1.8 V, 27 C), ss (1.62 V, -20 C, high R and C), ff (1.98 V, 85 C, low
R and C), fs (1.62 V, -20 C, high R and C) and sf (1.62 V, -20 C, high R and C), each at the
row's own temperatures and supplies. Every start-up figure is from a true zero
(`doc/startup.rst`). IREF is read as a fifth output in every start-up, dip, wake-up and ENA row
below, with the same limits.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| gm times R, deviation at typical | within 1% | -0.18% | tt | extracted |
| gm times R over process, supply, temperature | within 12% (stretch 6%) | +2.33% (range -0.71 to +2.33%) | sf, 85 C, 1.98 V | extracted |
| gm times R, mean plus and minus 3 sigma, 30 mismatch samples (own row) | within 6% | -3.96 to +2.63% | tt | extracted |
| output error from 20 uA at typical | 5% | 0.22% | tt | extracted |
| output noise, 1 kHz to 10 MHz (estimate from .noise) | 20 nA rms (stretch 10) | 7.47 nA | ff, 85 C | extracted |
| settling, 1 us ramp | 20 us | 8.79 us | fs, 85 C | extracted |
| settling, 1 ms ramp | 20 us | 0 us (within 10% when the supply reaches 1.62 V) | all | extracted |
| settling, 10 us ramp (own row) | 20 us | 6.63 us | fs, 85 C | extracted |
| settling, 100 us and 300 us ramps (own rows) | 20 us | 0 us | all | extracted |
| settling, 1 ms ramp with RF at its silicon value (own row) | 20 us | 0 us | ss and fs, -20 C | extracted |
| outputs 20 us after a 20 us dip to 0.9 V (own row) | at least 90% of final | 99.89% | ff, -20 C | extracted |
| outputs 20 us after a 20 us dip to 1.2 V (own row) | at least 90% of final | 99.08% | fs, -20 C | extracted |
| master detector trip, mean plus and minus 3 sigma, 30 samples (own row) | 60 to 90% | 66.1 to 82.1% | tt, ss, ff | extracted |
| filter detector trip, VGF above VGM, 3 sigma, 30 samples (own row) | 3 to 16 mV | 5.3 to 13.4 mV | tt, ss, ff | extracted |
| filter detector trip, VGF below VGM, 3 sigma, 30 samples (own row) | 3 to 16 mV | 4.8 to 12.3 mV | tt, ss, ff | extracted |
| bypass under 10 MHz ripple and a 1 us supply step, highest BYP (own row) | 10% of VDD | 0.0080% | fs, 85 C | extracted |
| output from the zero-current state | at least 90% | 99.99% | fs, -20 C, 1.98 V | extracted |
| overshoot after start-up | 5% | 0.50% | ff, 85 C | extracted |
| loop gain, peak of the return ratio from 10 Hz to 1 GHz | below 1 | 0.468 | ff, 85 C | extracted |
| output change over 1.62 to 1.98 V | 1.5% | 0.81% | sf, -20 C | extracted |
| supply rejection, 1 kHz to 10 MHz (own row) | 2 uA/V (stretch 1) | 1.34 uA/V, stretch missed | sf, -20 C | extracted |
| supply current less the outputs and IREF (settled transient), with the four IDAC stand-in diodes | 70 uA (budget 35) | 50.7 uA, budget missed | tt | extracted |
| saturation margin, VDS less the larger of VDSAT and 4 kT/q | at least 0 | 34.9 mV (core M2) | ss | extracted |
| output-to-output mismatch sigma | 0.5% | 0.287% | tt, 30 samples | extracted |
| Verilog-A model against transistors, output current, -20 to 85 C | 2% | 0.144% | tt | model against extracted |
| supply current with ENA low, settled (own row) | 1 uA (stretch 100 nA) | 64.5 nA | fs, 85 C | extracted |
| each output with ENA low (own row) | 10 nA | 0.26 nA | ss, 85 C | extracted |
| from ENA rising until every output and IREF stays within 10% (own row) | 20 us (stretch 5 us) | 8.91 us, stretch missed | fs, 85 C | extracted |
| ENA low 1 us then high, ten times, outputs 20 us after each rise (own row, tt and ss) | at least 90% of final | 99.91% | ss, -20 C | extracted |
| ENA rising half-way up a 1 us ramp, settling (own row) | 20 us | 8.79 us | fs, 85 C | extracted |
| ENA rising 5 us after a 1 us ramp, settling (own row) | 20 us | 8.77 us | fs, 85 C | extracted |
| ENA falling during a 0.9 V dip, outputs 20 us after it rises again (own row) | at least 90% of final | 99.90% | ff, -20 C | extracted |
| outputs while ENA is low in that dip (own row) | 10 nA | 3.49 nA | sf, 85 C | extracted |
| ENA rising through RC edges of 100 us and 1 ms from standby, settling from mid-supply (own rows) | 20 us | 4.03 us (100 us), 0 us (1 ms) | fs, 85 C | extracted |
| the same, settling from the input stage switching (own rows) | 20 us | 8.89 us | fs, 85 C | extracted |
| ENA falling through RC edges of 100 us and 1 ms from running, outputs below 10%, from mid-supply (own rows) | 20 us | 44.2 us and 412.0 us, missed | sf, -20 C | extracted |
| the same, from the input stage switching (own rows) | 20 us | 0.45 us and 0.56 us | sf, -20 C | extracted |
| highest output on any of the four RC edges (own rows) | 110% of running | 100.62% | ff, 85 C | extracted |
| change of another output for a 20 uA pulse into one channel's input node (own row, tt, ss, ff, sf) | 20 nA | 16.5 nA | sf | extracted |
| IREF after trim at 27 C, 1.8 V (own row) | within 1% of 20 uA | -0.30% | tt | extracted |
| IREF from -20 to 85 C and 1.62 to 1.98 V at that code (own row, locked as iref_trimmed) | within 3% (stretch 1.5%) | -0.65% | ss | extracted |
| trim step, every code (own row) | 0.5 to 1.5 of 0.13 uA, rising | 1.19 to 1.20 | tt | extracted |
| trim range, spare steps beyond the corner and 3 sigma of 30 samples (own row) | at least 1 | 6.4 | sf | extracted |
| phase margin of the reference amplifier's loop | at least 45 degrees | 57.1 | ff, 85 C | extracted |
| IREF from the zero-current state | at least 90% | 99.9997% | tt, 85 C, 1.62 V | extracted |
| IREF with ENA low, standby (own row) | 10 nA | 0.35 nA | tt, -20 C | extracted |
| IREF with ENA low in the ENA dip (own row) | 10 nA | 1.08 nA | ff, 85 C | extracted |

Two rows of the project's own and three stretch rows are missed and stand in `signoff/pending`:
the falling slow-ENA rows counted from mid-supply (above), supply rejection against its 1 uA/V
stretch (1.34 uA/V at sf, -20 C, `doc/supply_rejection.rst`), the 5 us wake-up stretch, 8.91 us at
worst, where IREF binds (`doc/power_down.rst`, `doc/iref.rst`), and the second release's 35 uA
supply-current budget, which the reference and the four IDAC stand-in diodes take to 50.7 uA,
inside the 70 uA row.

Each drawn block also has a configuration of its own, which passes Magic and KLayout DRC, netgen
LVS and extraction, and meets its one row with that block alone extracted. The macro bias_top
places and wires the drawn blocks, and its configuration checks its LEF too and meets its row on
the whole macro extracted, with rows of its own for a chip wire round it and for crosstalk
(`doc/macro.rst`). All from the same CI run, each SIGNOFF PASS:

| Block | Row | Limit | Worst | Area (um2) | Size (um) |
|---|---|---|---|---|---|
| bias_core | core_gmr_spread | within 12% | +1.92% at ss, 85 C, 1.98 V | 22,434 | 95.0 x 236.3 |
| bias_startup | startup_zero_state | at least 90% | 99.99% at every corner | 8,162 | 163.5 x 49.9 |
| bias_filter | filter_noise | 20 nA | 7.49 nA at ff, 85 C | 11,785 | 39.3 x 300.3 |
| bias_mirror | mirror_supply | 1.5% | 0.75% at ss, -20 C | 18,448 | 150.0 x 123.0 |
| bias_iref | iref_trimmed, trimmed at 27 C and 1.8 V, then -20 to 85 C and 1.62 to 1.98 V | within 3% | -0.65% at ss | 104,143 | 292.71 x 355.80 |
| bias_top (the macro, with its LEF) | top_gmr_spread | within 12% | +2.34% at sf, 85 C, 1.98 V | 227,638 | 330.25 x 689.29 |
| bias_top, own row | top_chip_wire, a 1.8 V edge on a chip wire round the macro, output change 20 us later | 0.1% | 0.0000% at tt and ss | | |
| bias_top, own row | top_crosstalk, as the crosstalk row on the whole macro | 20 nA | 16.2 nA at sf | | |

`make antenna`, which `make test` runs beside the configurations, found no antenna violation in
the macro in the same run.

Longer records, outside CI:
- `make mismatch-wide`: 300 fixed-seed samples, `doc/mismatch.rst`.
- `make crossings`: each block's shortest bench at ten crossed corners, on the extracted blocks,
  `doc/crossings.rst`.
- `make supply-rejection`: output current per volt of supply ripple and the supply step at every
  corner, with its plot, `doc/supply_rejection.rst`.
- `make startup-plots` and `make ready-trip`: the worst start-up and dip waveforms, and the
  detectors' trip points over 30 fixed-seed samples, `doc/startup.rst`.
- `make temp-sweep` and `make model-mc`: the model's 1 C temperature sweep at each corner and
  5000 fixed-seed draws a corner from the block mismatch spread, `doc/model.rst`.
- `make fault-model`: the model fitted on a copy with the output unit fault, `doc/model.rst`.
- `make budget`: the error budget against 6.1 ENOB, `doc/error_budget.rst`.
- `make comparison`: the resistor-set mirror beside the generator, `doc/comparison.rst`.
- `make datasheet-runs datasheet-plots`: the datasheet's runs and curves, `doc/datasheet_runs.rst`.

## Layout

`make layout` runs `layout/draw.py`, which writes `build/gds/CELL.gds` for the five drawn blocks
from one gdstk module a block and the shared device helpers in `layout/parts.py`, then the macro
`bias_top`, which places the five blocks' GDS and wires them (`layout/bias_top.py`), and last
`bias_top_edge`, the macro with a chip wire drawn round it for the chip-wire bench
(`layout/bias_top_edge.py`). `make lef` has Magic write the macro's LEF into `build/lef/`. `make plots`
redraws the pictures below from those files (`layout/plot.py`, with KLayout's Python module).

| Block | Layout |
|---|---|
| bias_core: M1, M2 and MS in one common-centroid array with dummies (left), M3 and M4 in one array with dummies (right), cascodes and RS between | ![bias_core](doc/layout_bias_core.png) |
| bias_startup | ![bias_startup](doc/layout_bias_startup.png) |
| bias_filter: RF strip with dummies beside the eight MIM units of CF, bypass gate at the end | ![bias_filter](doc/layout_bias_filter.png) |
| bias_mirror: master and four outputs in one common-centroid array of single fingers with end dummies, cascodes above, VDD plate on m4, ripple return caps below, substrate ring on VSS | ![bias_mirror](doc/layout_bias_mirror.png) |
| bias_iref: trim mirror of 289 units and six dummy pairs in one point-symmetric array with dummy rows and columns, with the switches and the interdigitated amplifier pair above it (left), a channel of m3 port lines, RC and RZ in one strip array with end dummies beside the PNP among eight dummies, the compensation MIM and the GP capacitor over them, and the PMOS rows in an n-well at the top right | ![bias_iref](doc/layout_bias_iref.png) |
| bias_top: the macro, 330.25 x 689.29 um, filter along the bottom under a VDD shield on m5, core at the left, start-up and mirror at the right, the reference across the top, VDD and VSS rings, outputs on the right-hand edge, IREF and TRIM on the top edge | ![bias_top](doc/layout_bias_top.png) |

bias_mirror holds its PMOS in one n-well inside its VDD ring, and that inside a substrate ring on
VSS. The VSS pin carries the four ripple return caps and the shields of the output tracks
(`doc/mirror.rst`, `doc/supply_rejection.rst`).

## Commands

From a fresh clone, with ngspice, OpenVAF, Magic, netgen, KLayout, the kit under `$PDK_ROOT`,
`signoff` on PATH, and numpy, scipy, matplotlib, pytest and gdstk for Python:

```sh
make          # the main bench at typical: gm times R and the four output currents, printed
make test     # pytest on the measurement code, then signoff run on each configuration in signoff/
```

Both first do the set-up that they need (`make setup`): the gm/ID tables into `build/gmid/`
(`doc/gmid.rst`), the Verilog-A model into `build/model/bias_gen.osdi`, the four drawn blocks and
the macro into `build/gds/`, and the macro's LEF into `build/lef/`. `make test` is the project's test command. `make corners` runs only the rows,
and `JOBS=N` sets the parallel runs (the default is every core). `.ci/run` installs what it
needs, prints `signoff/pending`, then runs `make test`, so that the last sign-off verdict is its
last line.

## Sign-off

The project needs `signoff`, its sign-off command (`signoff help`), which runs the benches at the
specification's corners and holds each figure to the locked limits files in `signoff/`. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is in `signoff/pending`. Every configuration, the whole generator (`signoff/bias.toml`),
the four drawn blocks and the macro, is run by `make test`, side by side with their logs in
`build/logs/`, printed in order once all have ended. `signoff/pending` holds open items of the project's
own only, which no check of signoff gates.

Planted faults, each a patch that signoff applies to a copy:

| Fault | Configuration | Caught by |
|---|---|---|
| the start-up's injector reaches VBP only, in its schematic and layout | bias | zero_state |
| one unit of four left out of every output of the mirror, in its schematic and layout, which moves the model's fitted ratio from 2 to 1.5 | bias | output_typical |
| the via joining the master cascodes' drains to the master gates dropped in its layout | bias_mirror | LVS |

The antenna check has a planted fault of its own, which `tests/test_antenna.py` applies to a copy
of the layout scripts (`make antenna-fault`, run by `make test` beside the configurations): the m5
bridges of the BYP and BYPB jogs left out of the macro, which Magic's check must report as BYP's
gate in the filter over the metal4 limit.

On 2026-12-23 a fresh clone with an empty HOME, and a copy of the shared lock beside it, ran
`.ci/run` to its end in 40 min 24 s on 8 cores, with the seven configurations and the antenna check
side by side; another fresh clone of the next commit, which changed only documents and the reasons
in `signoff/pending`, took 46 min 14 s with the same verdicts and figures. 423 tests passed, and the
antenna check's planted fault was caught beside them. `signoff/bias.toml` ended SIGNOFF OPEN, with
every failing item in `signoff/pending` (the two falling slow-ENA rows and the rows of the blocks
not built yet). Every other configuration, the macro's included, ended SIGNOFF PASS, the lock check
passed in each, the antenna check found no violation, and the planted faults were caught.

Both miss the 30 minutes set for CI. `signoff/bias.toml` alone ran for 35 min 47 s of the first,
with its ngspice runs taking about 17,000 CPU seconds and all eight cores busy throughout; the
other configurations and the antenna check had ended 25 minutes before it. With bias_iref
extracted the generator holds 927 MOS devices, against 431 without it (496 of them in bias_iref,
133 of those its matching dummies), and every bench of the generator simulates it. The second
release's CI took 15 min 6 s. Two changes made for the time are in this run: the trim bench
starts ahead of the project's other rows instead of last, and the start-up benches run their
first op and ac only when they need them (RF at its silicon value); the run before them took
41 min 50 s (`doc/failures.rst`, CI time with the reference).

`signoff/bias_top.toml` signs off the macro: Magic and KLayout DRC, LVS, extraction and the
LEF, and the locked row top_gmr_spread on `benches/main_top.spice`, which instantiates the
extracted macro itself (`doc/macro.rst`). Its own row top_chip_wire runs `benches/chip_wire.spice`
on `bias_top_edge`, the macro with a chip wire drawn round it and extracted with it, and
top_crosstalk runs `benches/crosstalk_top.spice` on the macro, at the added sf corner too. signoff runs
no antenna rules on drawn blocks, so `make antenna`, part of `make test`, runs Magic's antenna
check on the whole macro and fails on any violation. `tests/test_lef.py` reads the macro's LEF
back for pin directions and uses, whole supply rings and obstructions over every metal.

## Documents

- `doc/design_review.rst`: findings on the plan, on the first cut and on the first and second
  releases, their fixes and the runs that cover them, with the gm times R die budget.
- `doc/startup.rst`: the start-up's ready detectors, its benches from a true zero, ramps, dips and
  trip points over mismatch.
- `doc/supply_rejection.rst`: the paths of supply ripple to the outputs and their fix.
- `doc/crossings.rst`: the crossed-corner record.
- `doc/mismatch.rst`: the 300-sample mismatch record.
- `doc/gmid.rst`: gm/ID tables, replica headroom and the output stack at ss, -20 C.
- `doc/failures.rst`: design failures met on the way, their causes and fixes.
- `doc/attempts/`: the three recorded attempts on the falling slow-ENA rows, each with its change
  and figures.
- `doc/datasheet.md`: the datasheet, with its curves and the runs behind them
  (`doc/datasheet_runs.rst`).
- `doc/model.rst`: the Verilog-A model, its fit, agreement, temperature sweep, Monte Carlo and
  fault.
- `doc/error_budget.rst`: what the transimpedance range and the bias noise cost a channel at 6.1 ENOB.
- `doc/comparison.rst`: the generator against the resistor-set mirror that the channel uses today.
- `doc/macro.rst`: the macro bias_top, its placement, wiring, rings, ports and sign-off.
- `doc/power_down.rst`: the ENA pin, the power-down switches and holds, and the standby and wake-up
  benches.
- `doc/iref.rst`: the trimmed reference, its trim search, drift, trim range and loop
  bench, with their figures.
- `doc/mirror.rst`: the master and outputs in one array, the supply offset that moved the first
  release's outputs, the array pattern, the tracks and shields that keep one channel's pulse out
  of the other outputs, the crosstalk bench and the mirror's figures.
