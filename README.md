# addax-bias: constant-gm bias generator for a SiPM readout chip (SKY130)

A shared bias generator for a multichannel SiPM readout chip in SKY130. Each channel's input stage
is a self-biased NMOS/PMOS pair whose input resistance is 1/(gm_n1 + gm_p1). This IP feeds the
channels from a beta-multiplier (constant-gm) core, so that (gm_n1 + gm_p1) times the core's
res_high_po resistor holds within 12% of typical over process, supply (1.62 to 1.98 V) and
temperature (-20 to 85 C). It delivers four cascoded 20 uA PMOS outputs.

This is the first cut: every block is transistors, written by hand in ngspice SPICE and sized from
gm/ID tables swept from the kit. Nothing is drawn yet, and the Verilog-A model is not written;
`signoff/pending` lists every part not built.

## Block diagram

```
            VDD ----+-------------------+----------------+-------------------------+
                    |                   |                |                         |
            +-------+-------+   +-------+------+   +-----+------+      +-----------+-----------+
            |  bias_core    |   | bias_startup |   | bias_master|      | bias_slave  x4        |
            |  beta-mult.   |   | sense, VBP + |   | 8 M1 units |      | 4 pfet_01v8 units     |
            |  M1:M2 = 1:4  |<--| VCP injector,|   | -> pfet    |      | + lvt cascode (VCP)   |
            |  lvt mirror + |   | ready, hold, |   | unit (VGM) |      |                       |
            |  cascode, RS  |   | boost, BYP   |   +-----+------+      +--+----+----+----+-----+
            |  (res_high_po)|   +------+-------+         | VGM           |    |    |    |
            +--+----+----+--+          | BYP/BYPB  +-----+--------+      IOUT1..IOUT4 (20 uA)
               |    |    |             +---------->| bias_filter  |  to the channels' input
              VBN  VCP  VNC                        | RF xhigh_po  |  pairs (replica loads in
               |    |    +--> master cascode       | CF MIM 14 pF |  every bench)
               |    +-------> all PMOS cascodes    | bypass gate  |
               +------------> master sink          +-----+--------+
                                                         | VGF --> slave gates
```

Cells (`cells/`, one subcircuit a file): `bias_core`, `bias_startup`, `bias_filter`,
`bias_master`, `bias_slave`, and `bias_top` above them (`bias_open` brings the core's SINK out for
benches that read or open the loop).

## Results

From `signoff run signoff/bias.toml` as `.ci/run` makes it (the second step of `make test`), on the
schematic (no layout is extracted yet), 2026-12-22. Worst value over the corners tt (1.8 V,
27 C), ss (1.62 V, -20 C, high R and C) and ff (1.98 V, 85 C, low R and C) and each row's
temperatures and supplies.

| Row | Limit | Worst (schematic) | Where |
|---|---|---|---|
| gm times R, deviation at typical | within 1% | +0.002% | tt |
| gm times R over process, supply, temperature | within 12% (stretch 6%) | +2.81% | ff, 85 C, 1.98 V |
| gm times R, mean plus and minus 3 sigma, 30 mismatch samples (own row) | within 6% | -4.53 to +4.98% | tt |
| output error from 20 uA at typical | 5% | 0.006% | tt |
| output noise, 1 kHz to 10 MHz (estimate from .noise) | 20 nA rms (stretch 10) | 8.1 nA | ff, 85 C |
| settling, 1 us ramp | 20 us | 8.4 us | ss, -20 C |
| settling, 1 ms ramp | 20 us | 0 us (within 10% when the supply reaches 1.62 V) | all |
| output from the zero-current state | at least 90% | 100% | all |
| overshoot after start-up | 5% | 0.15% | ss, -20 C |
| loop gain at the operating point | below 1 | 0.469 | ff, -20 C |
| output change over 1.62 to 1.98 V | 1.5% | 0.78% | ss, -20 C |
| supply current less the outputs (settled transient) | 70 uA (budget 35) | 18.0 uA | tt |
| saturation margin VDS - VDSAT | at least 0 | 57 mV (core M2, 93 mV VDS in weak inversion) | ss |
| output-to-output mismatch sigma | 0.5% | 0.43% | tt, 30 samples |
| model against transistors | 2% | not measured: no model yet | |

Every row at tt alone (`signoff sim signoff/bias.toml BENCH --corner tt`) meets its limit. The
mismatch sigma of 0.43% has little margin to its 0.5%. The core M2 units sit at 93 mV VDS at ss,
-20 C, just above the 4 UT (87 mV) that a weak-inversion device needs.

## Commands

From a fresh clone, with ngspice, the kit under `$PDK_ROOT` and `signoff` on PATH:

```sh
make          # the main bench at typical: gm times R and the four output currents, printed
make test     # pytest on the measurement code, then signoff run on each configuration in signoff/
```

`make gmid` sweeps the gm/ID tables into `build/gmid/` (`doc/gmid.rst`); `make corners` runs
only the specification rows. `.ci/run` installs what it needs, prints `signoff/pending`, runs
`make gmid`, then the steps of `make test` one by one, so that the sign-off verdict is its last
line.

## Sign-off

The project needs `signoff`, its sign-off command (`signoff help`), which runs the benches at the
specification's corners and holds each figure to `signoff/bias.limits.toml`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in
`signoff/pending`, which is the state of this first cut.

## Documents

- `doc/design_review.rst`: findings on the plan, their fixes and the runs that cover them, with
  the gm times R mismatch budget.
- `doc/gmid.rst`: gm/ID tables, replica headroom and the slave stack at ss, -20 C.
- `doc/failures.rst`: design failures met on the way, their causes and fixes.
