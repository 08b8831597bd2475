# addax-bias: constant-gm bias generator, SKY130

addax-bias feeds the input pairs of a multichannel SiPM readout chip. Each channel's input stage is
a self-biased NMOS/PMOS pair that presents 1/(gm_n1 + gm_p1) to the SiPM current, so its bias sets
the channel's transimpedance. A beta-multiplier core on res_high_po holds gm times its resistor
RS constant, and a master mirror copies the core current to four cascoded 20 uA PMOS outputs.
With the channel pair given below, (gm_n1 + gm_p1) times RS stays within 2.4% of typical at the
five corners over supply and temperature, where the specification allows 12%.

The generator is a single 1.8 V macro with no logic. Beside the outputs it delivers IREF, an
absolute 20 uA reference that one six-bit trim at 27 C holds within 1% over temperature and
supply. ENA turns it off, down to tens of nanoamperes, and back on in under 10 us. It starts by itself from zero on supply ramps from 1 us
to 1 ms, and recovers from supply dips to 0.9 V.

## Pins

| Pin | Type | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | ground and substrate |
| ENA | digital input, 1.8 V CMOS on VDD | high: the generator runs; low: every branch off, IOUT1 to IOUT4 carry no current |
| IOUT1 to IOUT4 | analog output | 20 uA sourced into the PMOS source of a channel's input pair |
| IREF | analog output | trimmed reference current, 20 uA sourced at code 32 and typical |
| TRIM0 to TRIM5 | digital inputs, 1.8 V CMOS on VDD | trim code of IREF, binary, TRIM0 least significant |

The top cell is `bias_top` in `cells/bias_top.spice`, drawn as one macro with its LEF
(`layout/bias_top.py`, `build/lef/bias_top.lef`, `doc/macro.rst`). VDD and VSS are rings on m3
round the macro, and their LEF pins take in every side. ENA is on m2 at the left-hand edge,
IOUT1 to IOUT4 on m2 at the right-hand edge, and TRIM0 to TRIM5 and IREF on m2 at the top edge. The LEF obstructs li1 and m1 to m5 over the whole
macro apart from the pins, so no chip wire may cross it. Benches use `bias_open`, which also brings out the core's VBP and SINK nodes.

The chip must route IOUT1 to IOUT4 to the channels as shielded lines, with a VSS line or plane
between each two. A SiPM pulse moves a channel's input node by up to 150 mV in 5 ns, so each
femtofarad between two IOUT lines moves the other output by about 13 to 30 nA. Inside the macro
every output line has a VSS shield on both sides up to the edge.

ENA enters an input stage with hysteresis. It switches rising at 37 to 48% of VDD and falling at
32 to 41% over the corners and -20 to 85 C (60 to 170 mV of hysteresis), and draws at most 7 uA
while ENA sits between the rails, so ENA may come from a slow RC. Through an RC edge of 100 us or
1 ms the outputs settle before ENA reaches mid-supply plus 1 us and never exceed their running
value by more than 0.11% (Power-down, section Slow ENA edges, every block extracted).

## Block diagram

```
 +--------------+  VBN VBP VCP  +--------------+
 | bias_core    |<------------->| bias_startup |
 | beta mult.,  |               +------+-------+
 | RS, sink MS  |                      | BYP, BYPB (bypass on during start-up)
 +--+--------+--+                      v
    |        |  VGM           +--------------+  VGF  +--------------------+
    |        +--------------->| bias_filter  |------>| bias_mirror        |---> IOUT1..4
    |        |                | RF, CF       |       | master, diode on   |     20 uA each
    |        |                +--------------+       | VGM, and 4 outputs |
    |        +-------------------------------------->| in one array       |
    |  VCP, cascode gates                            +---------^----------+
    +----------------------------------------------------------+

 VDD feeds every block.
```

| Block | Function | Drawn |
|---|---|---|
| bias_core | beta multiplier, M1:M2 = 1:4 lvt NMOS at L = 4 um, lvt PMOS mirror with cascodes, RS two res_high_po in series, master sink MS in the M1 array, 10 uA a branch | yes |
| bias_startup | senses a dead core, injects into VBP and VCP, and holds the filter bypass closed until the master carries about 73% of the core current and VGF is within about 10 mV of VGM, closing it again whenever either fails | yes |
| bias_filter | RF res_xhigh_po and CF cap_mim_m3_1 on the output gates, with a bypass gate for start-up | yes |
| bias_mirror | master (two pfet_01v8 W = 80 um L = 6 um units and their lvt cascode, diode-connected on VGM) and four outputs (four such units and an lvt cascode each) in one common-centroid array, with a ripple return cap from each output's cascode source to VSS | yes |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Supply ramp | 1 us | | 1 ms | from 0 V |
| Supply dip, 20 us, then back | 0.9 | | | V |
| Output node voltage, into the channel pair | 0.65 | | 1.12 | V |
| Supply source impedance in every bench | | 10 | | Ohm |

Each output must drive a channel input pair made exactly of these devices, since the core servoes
gm_n only and gm_p tracks RS only at this PMOS length:

| Device | Type | W / L (um) | Fingers | Bulk |
|---|---|---|---|---|
| PMOS, diode, output current into its source | sky130_fd_pr__pfet_01v8_lvt | 160 / 1 | 16 | its source |
| NMOS, diode, below the PMOS | sky130_fd_pr__nfet_01v8_lvt | 320 / 4 | 32 | VSS |

The output node range is that of this pair over the corners, from 0.65 V (fs, 85 C) to 1.12 V
(ss, -20 C).

## Electrical characteristics

Worst values come from the fresh-clone CI run of 2026-12-23 (`.ci/run`, which ran `signoff run
signoff/bias.toml -j 8`, run X), with the ENA input stage, the filter detector's low side, the
mirror's shielded tracks, the filter shield's load on VGF, and bias_iref with TRIM at code 32 and
the four IDAC stand-in diodes in place. It judges every row at the corners tt (1.8 V, 27 C), ss (1.62 V, -20 C, R and C high), ff (1.98 V,
85 C, R and C low), fs (1.62 V, -20 C, R and C high) and sf (1.62 V, -20 C, R and C high), each at
the row's own temperatures and supplies. Typical values come from every bench at tt, 27 C, 1.8 V
(`make datasheet-runs`, folder `every_bench`, 2026-12-22, run T), on the second release's blocks
before those changes and without bias_iref, and were not run again. In run T bias_core,
bias_startup, bias_filter and bias_mirror are extracted from their layouts, in run X bias_iref too, and the source
column reads "extracted" for that netlist. Rows marked "own" are the project's, beyond the
specification. Every start-up figure is from a true zero.

| Row | Limit | Typical | Worst | Where | Source |
|---|---|---|---|---|---|
| gm times R, deviation at typical | within 1% | -0.18% | -0.18% | tt | extracted |
| gm times R over process, supply and temperature | within 12% | -0.18% | +2.33% (range -0.71 to +2.33%) | sf, 85 C, 1.98 V | extracted |
| gm times R, stretch | within 6% | | +2.33% | sf, 85 C, 1.98 V | extracted |
| gm times R, mean ± 3 sigma, 30 mismatch samples (own) | within 6% | | -3.96 to +2.63% | tt | extracted |
| output current error from 20 uA at typical | 5% | 0.22% | 0.22% | tt | extracted |
| output noise, 1 kHz to 10 MHz, each output (estimate from .noise) | 20 nA rms | 6.41 nA | 7.47 nA | ff, 85 C | extracted |
| output noise, stretch | 10 nA rms | | 7.47 nA | ff, 85 C | extracted |
| settling to 10%, 1 us ramp | 20 us | 5.12 us | 8.79 us | fs, 85 C | extracted |
| settling to 10%, 10 us ramp (own) | 20 us | 3.75 us | 6.63 us | fs, 85 C | extracted |
| settling to 10%, 100 us, 300 us and 1 ms ramps | 20 us | 0 us | 0 us | every corner | extracted |
| settling to 10%, 1 ms ramp, RF at its silicon value at -20 C (own) | 20 us | | 0 us | ss and fs, -20 C | extracted |
| outputs 20 us after a 20 us dip to 0.9 V (own) | at least 90% | 99.83% | 99.89% | ff, -20 C | extracted |
| outputs 20 us after a 20 us dip to 1.2 V (own) | at least 90% | 99.33% | 99.08% | fs, -20 C | extracted |
| output from the zero-current state | at least 90% | 100% | 99.99% | fs, -20 C, 1.98 V | extracted |
| overshoot after start-up, filter in place | 5% | 0.20% | 0.50% | ff, 85 C | extracted |
| loop gain, peak of the return ratio, 10 Hz to 1 GHz | below 1 | 0.467 | 0.468 | ff, 85 C | extracted |
| output change, 1.62 to 1.98 V | 1.5% | 0.51% | 0.81% | sf, -20 C | extracted |
| supply rejection, output current per volt of ripple, 1 kHz to 10 MHz (own) | 2 uA/V | 0.67 uA/V | 1.34 uA/V | sf, -20 C | extracted |
| supply rejection, stretch (own) | 1 uA/V | 0.67 uA/V | 1.34 uA/V, missed | sf, -20 C | extracted |
| supply current less the four outputs and IREF | 70 uA | 50.7 uA | 50.7 uA | tt | extracted |
| supply current, the second release's budget (stretch) | 35 uA | 50.7 uA | 50.7 uA, missed | tt | extracted |
| saturation margin, VDS less the larger of VDSAT and 4 kT/q | at least 0 | 42.1 mV | 34.9 mV (core M2) | ss | extracted |
| output-to-output mismatch sigma, 30 fixed-seed samples | 0.5% | 0.265% | 0.287% | tt | extracted |
| Verilog-A model against transistors, output current, -20 to 85 C | 2% | 0.143% | 0.144% | tt | model against extracted |

The typical rows restricted to tt read the same in both runs, except the supply current, whose
typical is from run X (50.7 uA: 34.8 uA for the generator without bias_iref, about 10.9 uA in bias_iref
and 5.0 uA in the four IDAC stand-in diodes; run T read 34.5 uA before the filter detector's low
side), the output-to-output sigma (0.287% on the shielded mirror) and the model row (0.144%). The saturation row is judged at ss
only, and its typical figure is the least margin at tt. Each drawn block also passes its own
configuration, with that block alone extracted, in run X:

| Block | Row | Limit | Worst |
|---|---|---|---|
| bias_core | gm times R over process, supply and temperature | within 12% | +1.92% at ss, 85 C, 1.98 V |
| bias_startup | output from the zero-current state | at least 90% | 99.99% at every corner |
| bias_filter | output noise | 20 nA | 7.49 nA at ff, 85 C |
| bias_mirror | output change over supply | 1.5% | 0.75% at ss, -20 C |

### Trimmed reference

IREF is a core share plus VBE over a res_high_po resistor, summed in the ratio that cancels the
drift, then scaled by TRIM from 0.75 to 1.24 of its value at code 32 (`doc/iref.rst`). A chip
finds its code once at 27 C and 1.8 V. Every row is from run X, every block extracted.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| IREF after trim at 27 C, 1.8 V (own) | within 1% of 20 uA | -0.30% | tt | extracted |
| IREF from -20 C to 85 C and 1.62 to 1.98 V at that code (own; locked as iref_trimmed) | within 3% (stretch 1.5%) | -0.65% | ss | extracted |
| code step at 27 C, every code (own) | 0.5 to 1.5 of 0.13 uA, rising | 1.19 to 1.20 | tt | extracted |
| trim range, spare steps beyond the corner and three sigma of 30 mismatch samples (own) | at least 1 | 6.4 | sf | extracted |
| phase margin of the reference amplifier's loop | at least 45 degrees | 57.1 | ff, 85 C | extracted |
| IREF from the zero-current state | at least 90% | 99.9997% | tt, 85 C, 1.62 V | extracted |
| IREF with ENA low, settled standby (own) | 10 nA | 0.35 nA | tt, -20 C | extracted |
| IREF with ENA low in a 0.9 V dip (own) | 10 nA | 1.08 nA | ff, 85 C | extracted |

IREF is read with the outputs in every start-up, dip, wake-up and ENA bench, with the same
limits, and its overshoot on a start stays under 0.4%. Untrimmed, IREF spans 17.3 to 23.6 uA over
the corners at code 32. IDAC1 to IDAC4 carry IREF / 16 each to the threshold DACs, which are not
built yet, so they stay inside the macro.

### Power-down

From run X, every block extracted, ENA driven by a kit inverter (`sky130_fd_sc_hd__inv_1`) on
the same supply through the input stage with hysteresis. Rows marked "own" are the project's.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| supply current with ENA low, settled, from a wrong-rail start (own) | 1 uA (stretch 100 nA) | 64.5 nA | fs, 85 C | extracted |
| each output with ENA low (own) | 10 nA | 0.26 nA | ss, 85 C | extracted |
| ENA rising until every output and IREF stays within 10% of final (own) | 20 us (stretch 5 us) | 8.91 us, stretch missed | fs, 85 C | extracted |
| ENA low 1 us then high, ten times, outputs 20 us after each rise (own, tt and ss) | at least 90% of final | 99.91% | ss, -20 C | extracted |
| ENA rising half-way up, or 5 us after, a 1 us supply ramp (own) | 20 us | 8.79 us, 8.77 us | fs, 85 C | extracted |
| ENA falling during a 0.9 V dip, outputs 20 us after it rises (own) | at least 90% of final | 99.90% | ff, -20 C | extracted |
| ENA through RC edges of 100 us and 1 ms, rising from standby, settling from mid-supply (own) | 20 us | 4.03 us | fs, 85 C | extracted |
| the same, falling from running, outputs below 10%, from mid-supply (own) | 20 us | 44.2 us and 412.0 us, missed | sf, -20 C | extracted |
| the same, from the input stage switching, rising and falling (own) | 20 us | 8.89 us (fs, 85 C) and 0.56 us (sf, -20 C) | | extracted |
| highest output on any of those edges (own) | 110% of running | 100.62% | ff, 85 C | extracted |

### Channel crosstalk

A 20 uA pulse (5 ns linear rise, 50 ns linear fall) into and out of each channel's input node in
turn, with the largest change of any other output from its value before the pulse (`signoff sim
signoff/bias.toml crosstalk -j 2`, 2026-12-23, every block extracted, the mirror with its
shielded track plan, `doc/mirror.rst`). The row is the project's own and is judged at tt, ss,
ff and sf. In run X it reads 16.5 nA at sf on the leaves and 16.2 nA on the macro extracted
whole (top_crosstalk).

| Row | Limit | Typical | Worst | Where | Source |
|---|---|---|---|---|---|
| change of any other output for a 20 uA pulse into one channel (own) | 20 nA (0.1% of the pulse) | 6.07 nA | 16.76 nA | sf | extracted |

At fs, which the row does not judge, it reads 8.27 nA.

Records outside CI, each in its own note:

| Record | Result | Source | Note |
|---|---|---|---|
| 300 fixed-seed mismatch samples | gm R sigma 1.17%, I1 - I2 sigma 0.281% | extracted | `doc/mismatch.rst` |
| crossed corners, each block's shortest bench | every applicable row met at ten crossings | extracted | `doc/crossings.rst` |
| detector trip points, 30 samples at tt, ss and ff | master 66.7 to 81.7%, filter 5.1 to 13.4 mV (3 sigma) | extracted, power-down devices in place | `doc/startup.rst` |
| temperature sweep, 1 C steps, four corners | 15.90 to 25.93 uA | model | `doc/model.rst` |
| 5000 model draws a corner | 14.85 to 27.24 uA, pooled pair sigma 0.260% | model | `doc/model.rst` |

## Curves

gm times RS of output 1 against temperature, each corner at its own supply (`make
datasheet-runs`, 2026-12-22, extracted). The spread over the range is under 3.8 points.

![gm times R against temperature](ds_gmr_temperature.png)

Output current against temperature at each corner and against supply at tt (extracted). The
outputs are untrimmed and follow 1/(mobility RS^2), about +1600 ppm/K.

![output current against temperature](ds_iout_temperature.png)
![output current against supply](ds_iout_supply.png)

The same against temperature in 1 C steps, from the Verilog-A model fitted at each corner (`make
temp-sweep`, 2026-12-22, model).

![model temperature sweep](model_temp_sweep.png)

Output current noise density of output 1 at tt, 27 C, with the filter pole marked (extracted,
estimate from .noise). The pole sits at 1.37 kHz, from the 116 us time constant that the start-up
bench measures. Above 100 kHz the output units' own noise sets the floor near 2 pA/sqrt(Hz).

![output noise density](ds_noise.png)

Start-up from zero on the 1 us and the 1 ms supply ramps at tt, 27 C (extracted).

![start-up on both ramps](ds_startup.png)

The slowest ramp start and the 0.9 V dip, both at sf, -20 C, 1.62 V, with VDD, VGM, VGF, BYP and
output 1 (`make startup-plots`, 2026-12-22, extracted).

![start-up on a 10 us ramp](startup_ramp_10us.png)
![supply dip to 0.9 V](startup_dip_0v9.png)

Output current per volt of supply ripple behind the 10 ohm source, the largest output at each
corner and temperature (`make supply-rejection`, 2026-12-22, extracted).

![supply rejection](supply_rejection.png)

gm times RS and output-to-output mismatch over 300 fixed-seed samples at tt (extracted), and the
output spread of 5000 draws of the model at each corner (model).

![mismatch histogram](ds_mismatch.png)
![model Monte Carlo](model_mc.png)

## Against the resistor-set mirror

The channel is biased today by a resistor-set mirror. We ran one beside the generator on the same
replica, figure and corners (`benches/resistor_mirror.spice`, `make comparison`, 2026-12-22,
`doc/comparison.rst`). That run predates the drawn mirror and the fifth corner, with the core,
start-up, master and filter extracted and schematic slaves, and was not repeated. Its master and outputs repeat the generator's, so only the reference
differs. It is a testbench, not a product cell.

| Figure, every corner at -20 and 85 C and 1.62 and 1.98 V | Generator (extracted) | Resistor-set mirror (schematic) |
|---|---|---|
| gm times R, deviation from its own typical | -0.88 to +2.14% | -18.6 to +22.1% |
| points outside 12%, of 16 | 0 | 8 |
| output current | 15.9 to 26.0 uA | 14.5 to 26.8 uA |

The mirror's current follows VDD less one VGS across its resistor, so supply moves its gm R by
21 to 30 points. The generator's current moves as much, but with process and temperature, so as
to hold gm R.

## Area and power

| Block | Area (um2) | Size (um) |
|---|---|---|
| bias_core | 22,434 | 95.0 x 236.3 |
| bias_startup | 8,162 | 163.5 x 49.9 |
| bias_filter | 11,785 | 39.3 x 300.3 |
| bias_mirror | 18,448 | 150.0 x 123.0 |
| bias_iref | 104,143 | 292.71 x 355.80 |
| drawn blocks in all | 164,972 | |
| bias_top, the macro | 227,638 | 330.25 x 689.29 |

The five blocks placed and wired as the macro bias_top take 330.25 x 689.29 um (227,638 um2,
`doc/macro.rst`), with the reference across the top. The generator draws 50.7 uA
from VDD at typical besides the 80 uA of the outputs and the 20 uA of IREF, 5.0 uA of it in the
four IDAC stand-in diodes, 271 uW in all at 1.8 V (run X).

| Layout | |
|---|---|
| bias_core | ![bias_core](layout_bias_core.png) |
| bias_startup | ![bias_startup](layout_bias_startup.png) |
| bias_filter | ![bias_filter](layout_bias_filter.png) |
| bias_mirror | ![bias_mirror](layout_bias_mirror.png) |
| bias_iref | ![bias_iref](layout_bias_iref.png) |
| bias_top, the macro | ![bias_top](layout_bias_top.png) |

## Error budget

`tools/error_budget.py` (`make budget`, `doc/error_budget.rst`) refers the bias to the channel's
input against the second-order 1-bit modulator at 10 MHz and an oversampling ratio of 50. The
figures come from `signoff sim signoff/bias.toml main noise mismatch --samples 30` on 2026-12-22,
with every block extracted. The full scale is 33.9 uA peak, the high-gain path of the channel that
the specification was drawn from, and the clock's images are folded up to that path's 1.57 GHz
upper cutoff.

| Term | Value |
|---|---|
| ENOB that the bias takes from a modulator at 6.1 ENOB | 0.574 bits |
| transimpedance 1/(gm_n + gm_p), die, worst corner and mean ± 3 sigma of 30 samples | 1061 to 1579 ohm |
| range lost to that spread, carried with RS | 0.573 bits |
| range lost if the full scale follows res_high_po (gm R alone) | 0.141 bits |
| bias noise in band, 1 Hz to 100 kHz and 157 images | 9.98 nA rms (ff, 85 C) |
| bias noise in band, images up to 100 MHz | 4.42 nA rms (ff, 85 C) |
| ENOB lost to bias noise | 0.0009 bits |

## Verilog-A model

`model/bias_gen.va` gives each output as the core current, quadratic in temperature and linear in
supply, times its mirror ratio, plus an output conductance. Its parameters are fitted at each
corner from runs of the core and of the mirror and filter, not of the whole generator. It agrees
with the whole transistor generator within 0.144% at tt in run X, and within 0.196% at every
corner from -20 to 85 C and 1.62 to 1.98 V in the first release's record (`doc/model.rst`, not
repeated on the drawn mirror). It has no noise, no start-up and no supply current.

## Not measured

- No silicon. Every figure is a simulation in ngspice on the kit's models.
- The datasheet's figures come from the five blocks extracted one by one. The drawn macro meets
  gm times R, a chip wire and crosstalk on its own extraction (`doc/macro.rst`), and the other
  rows were not rerun on it.
  Each output line carries an estimated 200 fF wire load to its channel.
- Noise below 1 kHz and above 10 MHz. The noise and start-up curves are drawn at tt, 27 C only,
  though the rows hold at every corner.
- Substrate coupling from the channels, and output compliance beyond the channel pair's own range.
- Reliability: ageing, electromigration and ESD.
- The resistor-set mirror's noise, start-up and mismatch.
- Later work brings a threshold DAC for each channel's trigger unit, fed by IDAC1 to IDAC4, and the
  register that sets TRIM and the codes.
- IREF's noise and supply rejection.
