Start-up
========

The start-up block does two jobs. The injector pulls VBP and VCP down until the sense NMOS on VBN
sees the core conduct, which leaves the zero-current state. The bypass across RF then holds VGF to
VGM while the master fills CF and the output gates, and lets go only when the generator is ready.

Ready means three things at once:

- the master carries at least about 75% of the core current, so its sink has left triode and VGM
  is near its final value;
- VGF sits no more than about 9 mV above VGM;
- VGF sits no more than about 8 mV below VGM, so with the previous condition the outputs are near
  their final value.

Whenever one of them stops being true, the bypass closes again at once. It opens again about 3 us
after all three are true, which is five times C over gm of the master.

Detectors
---------

Each condition is a current comparison against a sink mirrored from VBN, so both thresholds are
shares of the core current and hold at every corner.

.. list-table::
   :header-rows: 1

   * - Detector
     - PMOS
     - Sink (nfet_01v8_lvt, L = 4 um)
     - Trips at
   * - master (XRM, XSM)
     - pfet_01v8 W = 20, L = 6 on VGM, a quarter of a master unit
     - W = 14, 1.4 M1 units (0.875 uA)
     - about 73% of the core current in the master
   * - filter (XRF, XSF)
     - the same quarter unit on VGF
     - W = 16.5, 1.65 M1 units (1.03 uA)
     - VGF about 9 mV above VGM
   * - filter, low side (XRL, XSL)
     - pfet_01v8 W = 10, L = 12 on VGF, a sixteenth of a master unit
     - W = 9.5 at L = 8, about half an M1 unit
     - VGF about 8 mV below VGM

The detector PMOS is drawn at the master's own length, so its current is a geometric share of
the master's. The sinks sit at the opposite rail from M1 once a detector settles, and read about
5% above their width ratio at that VDS, which the sizes above include. Note that the comparison
node must pull the NAND's PMOS fully off, so a detector trips well before its node reaches half
the supply. The trip points were therefore taken where BYP starts to rise, not on the nodes.

The low side's node sits low in normal operation, since its sink is stronger than the PMOS, and
rises when VGF falls below VGM. A long inverter (XLP, XLN, L = 2 um) turns it into a ready signal
of the same sense as the other two. A quarter unit here, like the other two detectors, would have
put the supply current over its 35 uA budget, so the low side runs at 0.35 uA. It keeps the quarter
unit's gate area, and with it the same spread, by drawing both devices at twice the length. We
added it after a slow ENA edge let the bypass open with VGF 137 mV below VGM, which the first two
detectors cannot see (Power-down, section Slow ENA edges). Leakage through RF lifts VGF rather than lowering
it, so the low side has only the comparison's own offset to clear.

Before release the closed bypass ties VGF to VGM, so the filter detector then also reads the
master, with the tighter threshold. After release the master detector is what sees a supply dip.
VGM collapses in the dip while CF carries VGF down with the supply, so only a detector on VGM can
tell.

The three ready signals drive a NAND whose pull-down is starved by about 60 nA from VBN into the
0.2 pF hold capacitor. Any one of them low pulls the hold node up at once and closes the bypass. The
first release's boost, a switched sink on VGF, is gone. No switch other than the bypass sits on
VGF, and a boost on VGM would add to the current that the master detector reads. Without it the
1 us ramp at ss, -20 C settles in 6.8 us from a true zero, against 5.8 us for the first release.

Supply current at typical is 34.5 uA against the 35 uA budget (idd bench, start-up extracted),
1.3 uA above the first release, since the two sinks draw 1.9 uA where the first release's
detector drew 0.6 uA. The low side adds 0.35 uA, 34.84 uA in all (``signoff sim
signoff/bias.toml idd --corner tt``, every block extracted).

Benches
-------

Every start-up transient starts from a true zero. Under ``uic`` ngspice starts from the
``.nodeset`` values, so startup.inc sets an explicit ``.ic`` of 0 V on every node that has a
nodeset (VBN, VNC, VBP, VCP, VGM, VGF, BYP, BYPB) and on the supply. ngspice stores no sample at
t = 0 under ``uic``, so the source holds 0 V for the first 10 ns and the first stored sample
shows where the run started. Each bench prints ``vdd_t0_v`` and ``vbp_t0_v``, and settle.py
refuses a run (no figure, exit 1) whose first sample of any node it is given is more than 1 mV
from 0 V. We put the check in settle.py rather than in a row, because then every start-up bench
that uses it is covered, and a run that fails the check gives no settling time at all.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Figure
   * - startup_fast, startup_slow, startup_ramp_10us, startup_ramp_100us, startup_ramp_300us
     - ramp from zero, to t0 plus five RF C
     - settle_us, from t0 until every output stays within 10% of final
   * - startup_slow_rf
     - 1 ms ramp from zero, RF at its silicon value
     - settle_us, rf_mohm
   * - supply_dip_0v9, supply_dip_1v2
     - from the operating point, 1 us fall, 20 us low, 1 us rise
     - within_pct, 100% less the largest deviation of an output from final 20 us after the
       supply is back
   * - bypass_chatter
     - from the operating point at 1.62 V, 20 mV of 10 MHz ripple throughout and a 1 us step
       to 1.98 V
     - byp_peak_pct, the highest BYP as a share of the supply
   * - ready_trip
     - one fixed-seed mismatch sample a run, a slow current into VGM, then into VGF, then out of
       VGF
     - master_trip_pct, window_mv, window_low_mv

We judge the dips by the share of final 20 us after the return rather than by a settling time,
because the figure then still exists when an output settles late through RF C.

Every start-up and dip bench commands ENA through two kit inverters on the supply, so ENA follows
the supply ramp. The decks above command it before the ramp. startup_ena_during,
startup_ena_after and supply_dip_ena move the command into the ramp, after it and into the dip
(``doc/power_down.rst``).

RF at its silicon value
~~~~~~~~~~~~~~~~~~~~~~~

ngspice drops the temperature coefficient of the res_xhigh_po body, which is an expression of its
own voltage. In silicon RF at -20 C is 12.3% above the simulated value at ss and fs (kit
coefficients: tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom = 25 C, rs = 2300 ohm/sq at res high).
The filter cell is extracted, so the bench changes the kit's sheet resistance instead. The kit
defines it with a GAUSS term, and ngspice lets neither ``alterparam`` nor a later plain
``.param`` replace such a parameter. A later ``.param`` with a GAUSS term of its own does replace
it, but may not refer to the kit's value. startup_slow_rf.spice therefore writes the sheet
resistance again from the kit's three resistor corners, times ``rf_scale``, and startup.inc sets
``rf_scale`` from the temperature with ``alterparam``. The bench prints the scale and RF before
and after: at ss, -20 C, RF goes from 2.510 MOhm to 2.819 MOhm (``rf_scale = 1.12337``).

Results
-------

All figures come from ``signoff run signoff/bias.toml --only spec -j 5`` on 2026-12-22, with
bias_core, bias_startup, bias_filter and bias_mirror extracted. The worst value of each row over
tt, ss, ff, fs and sf at -20 C and 85 C:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - startup_fast_ramp (1 us ramp, true zero)
     - 20 us
     - 7.16 us
     - sf, -20 C
   * - startup_slow_ramp (1 ms ramp, true zero)
     - 20 us
     - 0 us
     - every corner
   * - startup_ramp_10us
     - 20 us
     - 5.79 us
     - sf, -20 C
   * - startup_ramp_100us
     - 20 us
     - 0 us
     - every corner
   * - startup_ramp_300us
     - 20 us
     - 0 us
     - every corner
   * - startup_slow_silicon_rf (ss and fs, -20 C)
     - 20 us
     - 0 us
     - ss and fs
   * - supply_dip_0v9
     - at least 90%
     - 99.81%
     - ff, -20 C
   * - supply_dip_1v2
     - at least 90%
     - 99.07%
     - fs, -20 C
   * - zero_state
     - at least 90%
     - 100.0%
     - every corner
   * - bypass_no_chatter
     - at most 10%
     - 0.0072%
     - ff, 85 C
   * - supply_current (tt)
     - 35 uA budget
     - 34.49 uA
     - tt

A settling time of 0 us means every output is within 10% before the supply reaches 1.62 V. The
1 us ramp reads at most 7.16 us from a true zero, where the first release's bench read 10.5 us at
ss, -20 C from the nodesets. The 1 ms ramp reads 0 us at every corner.

The bypass stays open under ripple and the supply step. BYP peaks at 0.0072% of the supply at
worst over every corner and both temperatures. The planted injector fault
(tests/faults/injector_vbp_only.patch, schematic and layout) fails zero_state in the faults group
of ``signoff run signoff/bias.toml``.

``signoff run signoff/bias_startup.toml -j 2`` ends SIGNOFF PASS, with startup_zero_state at
100.0% (Magic and KLayout DRC clean, LVS matched, 113.8 x 43.6 um, 4,964 um2).

.. image:: startup_ramp_10us.png

The slowest start-up of the ramp rows, 10 us ramp from zero at sf, -20 C (``make startup-plots``,
every block extracted). Before the core starts, the detector sinks are off and BYP falls from 4.0 us
to 1.0 us before t0, with the supply near 1.2 V. VGF and VGM are then both near the supply and no
output flows, so this does no harm. Once VBN rises, the bypass closes, the master fills CF and the
gates, and the bypass opens 13.6 us after t0, with the outputs settled since 5.8 us.

.. image:: startup_dip_0v9.png

The 0.9 V dip at sf, -20 C (same run). VGM collapses in the dip while CF carries VGF below ground,
and the master detector closes the bypass 10.6 us into the dip. On the return, VGF is already
tied to VGM. The outputs are back within 10% 1.6 us after the supply, and the bypass opens again
9.6 us after the return.

Trip points over mismatch
-------------------------

``signoff sim signoff/bias.toml ready_trip --samples 30 -j 7 --out build/work/trip2`` on
2026-12-22 (every block extracted, the power-down devices in place, 30 fixed-seed samples at each
corner, also ``make ready-trip``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Master trip, mean, sigma
     - Window, mean, sigma
     - VGF - VGM at the operating point
   * - tt
     - 74.6%, 1.48%
     - 8.97 mV, 1.31 mV
     - 0.001 mV
   * - ss
     - 72.1%, 1.79%
     - 9.27 mV, 1.24 mV
     - 0.002 mV
   * - ff
     - 77.5%, 1.39%
     - 9.33 mV, 1.36 mV
     - -0.0003 mV

The rows ready_master_trip and ready_filter_trip hold the mean plus and minus three sigma inside
each window. The master window runs from 60%, above the 52% at which the plan review saw the
300 us ramp fail at ss, 85 C, to 90%, below which a healthy master always stays. Its widest reach
is 66.7% to 81.7%. The filter window runs from 3 mV, above junction leakage through RF (under
0.01 mV here), to 16 mV. Its widest reach is 5.1 mV (tt) to 13.4 mV (ff). The sink's own
mismatch spreads the window by 1.2 to 1.4 mV a sigma. With the sink at 1.6 units the window's
centre sat near 11.9 mV and reached 16.0 mV at ff once the power-down devices changed the draw
(``doc/failures.rst``).

IREF in the start-up benches
----------------------------

bias_iref rides on the core, so every start-up, dip, wake-up and ENA edge bench reads IREF
through VIREF beside the four outputs. Each deck writes IREF's final value after the other four
and its current as a fifth column. settle.py, cycles.py and ena_edge.py take it as a fifth output
and refuse a run that lacks it, so settle_us, overshoot_pct, within_pct and peak_pct hold IREF to
the same bars as the outputs. crosstalk.py counts IREF among the other outputs of every pulse. The
start-up benches also save VG and GP of bias_iref, so the 1 mV check of a true zero covers them.

The zero-state bench prints iref_ratio_pct from the ``.op`` and from the transient, as it does
iout_ratio_pct. Its zero state puts every node of bias_iref at its off rail: VG, na, GP and every
node above an off PMOS at VDD, and the sum, VNB, the tail, VE, VX, the RC string, the trim nodes
and the outputs at VSS. The Miller cap's plate ncc and the nodes of RZ go to VDD with VG, because a
plate left at 0 V would pull VG down through RZ in the first step and start the amplifier by
itself. The bench refuses a run in which VG, ncc, na, GP, the sum, VNB, VE or VX is more than 50 mV
from its rail at the first stored sample (2 ns), and ``tests/test_decks.py`` checks that the
``.ic`` names every internal node of bias_iref.

The fresh-clone CI run of 2026-12-23 (``.ci/run``) ran these benches with every block extracted,
bias_iref included, at every corner and both temperatures unless the row says otherwise. The
last column says what sets the worst value, read from the waveforms of the worst corner's run;
"not split" where that was not read.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Set by
   * - iref_zero_state
     - at least 90%
     - 99.9997%
     - tt, 85 C, 1.62 V (100.0% elsewhere)
     - IREF
   * - zero_state
     - at least 90%
     - 99.99%
     - fs, -20 C, 1.98 V
     - the outputs
   * - startup_fast_ramp
     - 20 us
     - 8.79 us
     - fs, 85 C
     - IREF (the outputs 5.39 us there, 7.13 us at sf, -20 C)
   * - ringing
     - 5%
     - 0.50%
     - ff, 85 C
     - IREF (the outputs under 0.02%)
   * - startup_ramp_10us
     - 20 us
     - 6.63 us
     - fs, 85 C
     - IREF (the outputs 3.31 us)
   * - startup_ramp_100us, startup_ramp_300us, startup_slow_ramp
     - 20 us
     - 0 us
     - every corner
     - within 10% at t0, IREF included
   * - startup_slow_silicon_rf (ss and fs, -20 C)
     - 20 us
     - 0 us
     - ss and fs
     - within 10% at t0, IREF included
   * - supply_dip_0v9
     - at least 90%
     - 99.89%
     - ff, -20 C
     - not split
   * - supply_dip_1v2
     - at least 90%
     - 99.08%
     - fs, -20 C
     - not split
   * - crosstalk (tt, ss, ff, sf)
     - 20 nA
     - 16.48 nA
     - sf
     - not split

IREF now settles after the outputs at the fast corners: the 10 pF on GP that keeps its start
free of overshoot slows it to 8.8 us at fs, 85 C, against 5.4 us for the outputs. An earlier cut
without it, run from its schematic, settled within 2.3 us but overshot by up to 5.19% on the 1 us
ramp (Design failures, IREF overshoots when bias_iref starts from power-down); the ringing row now
reads 0.50% at worst. On that earlier cut IREF also peaked before t0 on the slower ramps, while
the supply was still under 1.62 V (up to 125.2% on the 1 ms ramp); no row judges this, since the
overshoot counts from t0, and it was not read again on the cell as built.

The command benches and the supply current carry bias_iref too. saturation.py judges every MOS
of bias_iref but its power-down and trim switches, which it tells by their gates on ENI, ENAB and
TRIM0 to TRIM5, and the units of every trim group whose switch is off at the bench's code, which
carry no current. The idd bench leaves IREF out of the supply current like the outputs, and keeps
the 5 uA of the IDAC stand-in diodes in, since the DACs' reference diodes will draw it from the
macro's supply. The same CI run gave:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
   * - supply_current
     - 70 uA (budget 35 uA)
     - 50.69 uA, budget missed: 34.8 uA for the generator without bias_iref, so about 10.9 uA for
       bias_iref, 5.01 uA for the IDAC diodes
     - tt
   * - saturation
     - at least 0 mV
     - 34.9 mV at the core's M2 (bias_iref at least 55.1 mV, its output mirror's diode)
     - ss
   * - model_agreement
     - 2%
     - 0.144%
     - tt (0.062 to 0.131% at the other corners)
