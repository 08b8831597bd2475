Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below names the case that broke
the plan, how bad it was, what the design now does about it, and the run that keeps it covered in
this project. R1 to R9 come from the first review. C1 comes from a second reading of the plan,
which found a gap in the gm times R budget. D1 to D9 come from a review of the first cut (the
whole generator on the schematic), which ran its benches at crossed corners and 300 mismatch
samples. E1 to E10 come from a review of the first release (the whole generator with its four
blocks extracted), and P1 to P5 from a review of the plan for the second release. F1 to F6
come from a review of the second release, the macro with its power-down. Q3 comes from the review
of the plan for the third release; Q1, Q2 and Q4 concern the threshold DACs and the register,
which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - ss, -20 C, 1.62 V: a pfet_01v8 mirror needs VSG near 1.25 V, which leaves VBP and VCP no room
       under M2, M2C, RS and the VCP sink
     - serious
     - core mirror M3, M4 and every PMOS cascode are pfet_01v8_lvt. Master and slave units stay
       pfet_01v8 for matching
     - ``saturation`` row at ss; gm/ID tables at ss, -20 C (``make gmid``)
   * - R2
     - ss, -20 C: the replica rises about 0.25 V from tt, and a replica above 1.2 V leaves the slave
       and cascode out of saturation
     - serious
     - replica PMOS is a wide lvt device, now W = 160 um, L = 1 um after D1. Its top node reads
       1.13 V at ss, -20 C from the tables and 1.12 V in the main bench. The slave cascode has a low
       VDSAT
     - ``saturation`` and ``supply`` rows at ss; ``replica_top_v`` printed by the main bench;
       ``doc/gmid.rst``
   * - R3
     - 1 us ramp at ss, -20 C: filling CF and the slave gates takes longer than a fixed hold, and
       the rest then settles through RF C
     - serious
     - a ready detector (a quarter slave unit on VGF against one M1 unit) starts a hold of about
       3 us on a 0.2 pF MIM. A boost sink on VGF speeds the fill until ready
     - ``startup_fast_ramp`` and ``startup_slow_ramp`` at every corner and both temperatures
   * - R4
     - zero-current state: VCP near VDD and VNC near 0 keep the cascodes off, so an injector on VBP
       alone does not start the core
     - serious
     - the injector pulls VBP and VCP down. The VNC branch is fed by a PMOS on VBP, so the injector
       starts it too
     - ``zero_state`` row; the planted start-up fault
   * - R5
     - ss: behind its series resistor the supply pin never reaches 1.62 V, so a measure on the pin
       never fires
     - serious
     - t0 is computed from the source ramp, t0 = t_ramp 1.62 / vdd, and printed
     - start-up benches at ss
   * - R6
     - a dead circuit reads a short settling time against its own last sample, and a run cut short
       on the RF C tail takes a moving value as final
     - serious
     - the final value comes from an .op at the same corner and supply and must exceed 10 uA. The run
       lasts t0 plus five RF C, and no settling time is printed when the last sample is more than 1%
       from the .op value. Overshoot is max(0, peak - final)
     - start-up benches and their measurement tests; the planted start-up fault
   * - R7
     - ff, 85 C: core and master flicker noise below the filter corner was left out of the budget,
       and RF is silent in .noise as simulated
     - serious
     - core and replica NMOS are L = 4 um. The noise bench adds RF's thermal noise explicitly (D7)
       and prints a breakdown by source
     - ``noise`` row at both temperatures
   * - R8
     - a saturation bench that leaves out only the switches reads a negative margin on a healthy
       circuit, from the sense device and the detector
     - moderate
     - the bench judges every MOS of the core, master and slaves, and names the start-up and filter
       devices it leaves out, with the reason
     - ``saturation`` row
   * - R9
     - a test current injected into VBP instead of drawn out gives T = 3.0 for a true 0.6
     - moderate
     - T = i_s / (i_s + i_x) with i_x drawn out of VBP
     - ``loop_gain`` row
   * - C1
     - core mismatch is missing from the gm times R budget. All four outputs move together, so the
       I1 - I2 row cannot see it, and gm times R ran without mismatch
     - serious
     - see the budget below. The mismatch bench also prints ``gmr_dev_pct``, and a row of this
       project holds its three sigma
     - ``gmr_mismatch`` row (samples = 30)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - only gm_n is servoed. gm_p RS of the 0.35 um replica PMOS moved +18.7% at fs, 85 C, res
       and cap high, and gm times R read +8.7% there, while the three corners showed +2.8%
     - serious
     - fixed. The replica PMOS is now pfet_01v8_lvt W = 160 um, L = 1 um (16 fingers), which the
       channel must use (README). L = 1 um at W = 320 um held +2.6%, and W = 160 um held the
       corners and fs within -0.5 to +2.1% on the first-cut core (main bench, schematic). fs, 1.62 V, -20 C, res and cap
       high is the fourth corner of ``signoff/bias.toml``. The main bench prints ``gmn_r`` and
       ``gmp_r`` apart
     - ``gmr_spread`` at four corners (extracted, +2.14% worst); ``doc/crossings.rst``
   * - D2
     - gm R mismatch sigma 1.60%, mostly common to the four outputs (M3/M4 and M1 against the
       master sink)
     - serious
     - fixed. The core runs at twice the current with twice the units at the same density: M3 and
       M4 eight units a side, M1 and MS 16 units each, M2 64, RS halved, the master two units.
       Sigma is 1.14% (schematic) and 1.28% (extracted) over 300 samples (``make mismatch-wide``). The supply current rose
       from 18 to 33 uA, inside the 35 uA budget
     - ``gmr_mismatch``; ``make mismatch-wide`` (``doc/mismatch.rst``)
   * - D3
     - output-to-output sigma 0.43% (30 samples) and 0.38% (298), above the 0.35% design point
     - moderate
     - fixed. Master and slave units are L = 6 um instead of 4 um, at the same width. Sigma is
       0.26% (schematic) and 0.30% (extracted) over 300 samples, 0.256% in CI's 30. The units keep
       at least 105 mV of VDS margin at ss, -20 C
     - ``mismatch`` row; ``make mismatch-wide``
   * - D4
     - 2 of 300 mismatch samples landed on a false RF operating point despite nodesets on VGF and
       VGM, so a wide run gave no figure
     - serious
     - fixed. RF is one straight strip, so the string has no inner nodes that float at dc, and
       every bench starts its .op from nodesets on every mirror gate and both ends of RF
       (``benches/op_start.inc``). All 300 samples gave a value, schematic and extracted. Trials
       on the way are in ``doc/failures.rst``
     - ``make mismatch-wide``; every bench's false-point guard
   * - D5
     - M2 at 93 mV VDS at ss, -20 C was judged against a 36 mV strong-inversion vdsat
     - moderate
     - fixed. The saturation bench judges every device against the larger of VDSAT and 4 kT/q.
       MND is narrower (W = 0.75 um), which raises VNC: M2 has 122 mV at ss, -20 C (93 mV before) and the least
       margin there is 34.9 mV (saturation bench at ss, extracted). The crossings then set MND's width
       (``doc/crossings.rst``). The bench is now a script that finds every MOS of the core, master
       and slaves in the netlist it is given, because extraction renumbers devices
     - ``saturation`` row; ``tests/test_saturation.py``
   * - D6
     - stability was shown at 10 Hz and 100 kHz only
     - moderate
     - fixed. The loop bench sweeps 10 Hz to 1 GHz and prints the peak of the return ratio's
       magnitude as ``gain``. The peak equals the 10 Hz value (0.46 to 0.47) at every corner
       (``signoff run signoff/bias.toml``, extracted)
     - ``loop_gain`` row
   * - D7
     - the noise bench set enable_noisy_r by re-reading itself under the file name that signoff
       gives each deck
     - minor
     - fixed differently. Through ``[spice] init`` the setting reaches every bench, and there it
       made the .op of the main bench fail at ss and fs, -20 C (a square root of a negative body
       resistance during the Newton passes). The noise bench instead measures RF at 1 Hz and adds
       its thermal noise as a current across it (RNZ and GRF). At tt, -20 C this gave 1.8961 nA
       against 1.8960 nA from enable_noisy_r on the same circuit (noise bench, schematic)
     - ``noise`` and ``filter_noise`` rows; ``noise_rf_na`` above zero, checked by
       ``benches/noise_sources.py``
   * - D8
     - the typical gm R was typed into two benches
     - minor
     - fixed. ``benches/typical.inc`` holds it once, from the tt run of the main bench
       (schematic)
     - ``gmr_typical``
   * - D9
     - M1 and the master sink were split over two cells, so no common-centroid array could hold
       them
     - serious for the layout
     - fixed. MS moved into bias_core, and M1, M2 and MS share one common-centroid array with
       dummies. bias_master is now the master units and their cascode
     - ``core_gmr_spread`` and ``gmr_spread`` on the extracted core; ``gmr_mismatch``

Review of the first release
---------------------------

E1 to E10 and P1 to P5 are fixed below. P2 to P4 are covered by the power-down mode
(``doc/power_down.rst``), whose figures come from the runs named there.

Unless a row says otherwise, the figures come from ``signoff run signoff/bias.toml --only spec -j
5`` on 2026-12-22, with bias_core, bias_startup, bias_filter and bias_mirror extracted, over tt,
ss, ff, fs and sf, each at -20 C and 85 C.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - the ready detector watched VGF, which CF holds, and let the bypass go with the master in
       triode: 78.9 us to settle on a 300 us ramp at ss, -20 C, and BYP toggling on the 1 ms ramp
     - serious
     - fixed. Ready now takes two detectors into a NAND: the master detector, a quarter of a
       master unit on VGM against 1.4 M1 units from VBN (trips at about 73% of the core current in
       the master), and the filter detector, the same PMOS on VGF (trips with VGF about 10 mV above
       VGM). Either one failing closes the bypass at once. The boost is gone
       (``doc/startup.rst``). Worst settling: 10 us ramp 5.79 us (sf, -20 C), 100 us, 300 us and
       1 ms ramps 0 us (every output within 10% before the supply reaches 1.62 V)
     - rows ``startup_ramp_10us``, ``startup_ramp_100us``, ``startup_ramp_300us``,
       ``startup_slow_silicon_rf`` (1 ms ramp, RF at its silicon value, ss and fs, -20 C),
       ``bypass_no_chatter`` (BYP at most 0.0072% of the supply under 10 MHz ripple and a 1 us
       step)
   * - E2
     - after a dip to 0.9 V the bypass never closed again, and the outputs were at 58 to 66% of
       final 20 us after the return
     - serious
     - fixed as E1: the master detector sees VGM collapse in the dip and closes the bypass. 20 us
       after the return the outputs are within 99.81% (0.9 V dip, ff, -20 C) and 99.07% (1.2 V
       dip, fs, -20 C) of final
     - rows ``supply_dip_0v9`` and ``supply_dip_1v2``
   * - E3
     - the start-up benches began from the .nodeset values under ``uic``, not from zero
     - serious (bench)
     - fixed. ``benches/startup.inc`` sets .ic 0 V on every node with a nodeset and on the supply,
       each bench prints the supply and VBP at the first sample, and ``benches/settle.py`` gives
       no figure for a run whose first sample of any node is more than 1 mV from zero. From a true
       zero the 1 us ramp settles in 7.16 us at worst (sf, -20 C)
     - ``startup_fast_ramp`` and every ramp row; ``tests/test_settle.py``
       (``test_start_from_a_nodeset_fails``, ``test_first_sample_of_two_millivolts_fails``,
       ``test_start_from_zero_needs_supply_and_vbp``)
   * - E4
     - the outputs sat at the channels, and each mV of rail between master and output moved the
       output by 1.40% (tt) to 1.67% (ss)
     - serious
     - fixed. bias_mirror holds the master's two units and the outputs' sixteen in one
       common-centroid array under one n-well, tap grid and m4 supply plate, and only IOUT1 to
       IOUT4 leave it (``doc/mirror.rst``, which also records the 1 mV trial on the old cells).
       The output-to-output sigma on the drawn array is 0.265% (30 samples) and 0.281% (300
       samples, ``make mismatch-wide``)
     - ``mirror_supply`` (``signoff/bias_mirror.toml``, bias_mirror extracted); the ``mismatch``
       row; the rc-extraction trial of the array's own supply drop in ``doc/mirror.rst``
   * - E5
     - the crossings ran on schematics, and the binding corner (sf, res and cap high) was not a
       corner of the configuration
     - moderate
     - fixed. sf, 1.62 V, -20 C, res and cap high is the fifth corner of
       ``signoff/bias.toml``, and there gm times R reads +2.33% at 85 C, 1.98 V, the worst of all
       corners. ``sweeps/crossings.toml`` repeats the drawn blocks' layout keys, and
       ``doc/crossings.rst`` is recorded from the extracted blocks
     - ``gmr_spread`` at sf; ``make crossings``
   * - E6
     - on a fresh clone ``make`` and ``make test`` stopped for want of the layouts and the model
     - moderate
     - fixed. Both depend on ``setup`` (gm/ID tables, model, layouts), ``.ci/run`` calls ``make
       test``, and ``make mismatch-wide`` passes ``-j``
     - ``.ci/run`` on a fresh clone with an empty HOME, green in 14 min 33 s, and ``make`` on
       another, 43 s (README)
   * - E7
     - supply ripple reached each output at 3.2 to 5.0 uA/V at 10 MHz
     - moderate
     - fixed. A 3.6 pF MIM from VCP to VDD in the core, and in bias_mirror a MIM from each
       output's cascode source to VSS with the output tracks shielded by VSS
       (``doc/supply_rejection.rst``). Worst 1.24 uA/V (sf, -20 C). The 1 uA/V stretch row is
       missed at sf and ss, -20 C, where the core's own rejection through VGM already gives 1.0
       uA/V at 100 kHz; it stands in ``signoff/pending``
     - rows ``supply_rejection`` and ``supply_rejection_stretch``
   * - E8
     - the error budget read the bias noise from 1 kHz and folded only 9.9 to 10 MHz, so its 2.77
       nA in band was low. Its range loss counted gm R only, though the transimpedance in ohms
       moves with RS, and it led with an ideal modulator's margin
     - moderate
     - fixed. The noise bench also writes each output's density from 1 Hz to 2 GHz, and the
       budget checks it against the row over 1 kHz to 10 MHz. Every image of the clock is folded
       up to 1.57 GHz, the upper cutoff of the channel paper's high-gain path, the widest it
       states: 9.98 nA in band (4.42 nA up to 100 MHz). The paper does not say that res_high_po
       sets the channel's full scale, so the transimpedance is carried in ohms, 1061 to 1579 ohm
       on a die, a range loss of 0.573 bits (0.141 bits with gm R alone). The bias costs 0.574
       bits at 6.1 ENOB (``doc/error_budget.rst``, run of 2026-12-22, extracted)
     - ``tests/test_error_budget.py``: known answers for white and flicker noise folded up to 100
       MHz and 1.57 GHz, the images, the die transimpedance in ohms in both orders, the whole case
       run, and missing, non-finite or non-positive input; ``make budget``
   * - E9
     - model/fit.py clamped a negative output conductance to zero, so probes stepped the wrong
       way gave gout = 0 and passed
     - moderate
     - fixed. The fit stops with a message naming the output when any output's conductance is
       zero or negative, and also when an output's source-drain voltage is not positive (columns
       swapped)
     - ``tests/test_model_fit.py`` (``test_probe_stepped_the_wrong_way_fails``,
       ``test_one_negative_conductance_fails_though_the_mean_is_positive``,
       ``test_main_exits_non_zero_on_a_wrong_way_step``)
   * - E10
     - mutants of the measurement code survived its tests: settle.py without its interpolation or
       time checks, noise_sources.py with replicas 2 to 4 dropped or a silent RF accepted,
       saturation.py with replica 4 dropped, fit.py's deck writers, error_budget.py's input
       checks, mismatch_stats.py's exactly-once and minimum-count checks
     - moderate
     - fixed. Each mutant was made by hand in a scratch copy and fails at least one test. None
       was left without a test
     - ``tests/test_settle.py`` (band crossing between 1 us samples, repeated last point, last
       sample outside the band, run ending before t0); ``tests/test_noise_sources.py``
       (``test_replica_of_every_output_counted``, ``test_silent_rf_body_fails``);
       ``tests/test_saturation.py`` (``test_deck_probes_both_devices_of_every_replica``);
       ``tests/test_model_fit.py`` (probe step, printed columns, check and fit temperatures);
       ``tests/test_error_budget.py``; ``tests/test_mismatch_stats.py``
       (``test_figure_printed_twice_fails``, ``test_one_sample_fails``)
   * - P1
     - the trial detector on VGM tripped at about 52% of the master current, not 80%, and the
       working window was narrow
     - serious
     - fixed. The master detector's PMOS is drawn at the master's own length (L = 6 um, W = 20
       um, a quarter unit), so its current is a geometric share of the master's, and its sink is
       sized from that ratio (1.4 M1 units). Over 30 fixed-seed samples at tt, ss and ff the trip
       point lies at 66.7% to 81.7% (mean plus and minus three sigma) inside its 60 to 90% window
     - rows ``ready_master_trip`` and ``ready_filter_trip`` (``ready_trip`` bench, 30 samples at
       tt, ss and ff)
   * - P2
     - power-down with the sense pull-up cut by a series switch alone leaves nsn to leakage. At
       ff, 85 C it settles near 1.25 V, the injectors pull VBP and VCP down against the
       power-down switches, and the supply draws 341 uA
     - serious
     - fixed. XPSN holds nsn at VSS, the pull-up's gates go to ENAB, and XPRM holds the master
       detector's node low, so the bypass stays closed. The standby bench starts every such node
       at the wrong rail. Worst 17.3 nA at fs, 85 C
     - rows ``standby_current`` and ``standby_outputs``
   * - P3
     - a switch on VGF would leak through RF, and a re-arm window of a few mV would then close
       the bypass in normal operation
     - serious
     - fixed for this release. VGF carries no switch but the bypass itself, and the filter
       detector only reads it. Its window is 5.1 to 13.4 mV (three sigma over the samples), well
       above VGF - VGM at the operating point (under 0.01 mV). The power-down mode puts no
       switch on VGF: the closed bypass carries VGM's switch to it
     - ``ready_filter_trip``; ``main`` and ``noise`` at ff, 85 C with the power-down devices in
       place
   * - P4
     - wake-up refills VGF from VDD, about 57 pC at about 20 uA, after the core's start, so a 5 us
       wake-up is marginal
     - moderate
     - 20 us is the limit and 5 us a stretch row. Worst 8.91 us at fs, 85 C in the CI run of
       2026-12-23, where IREF binds (the outputs about 7.5 us at sf, -20 C); the stretch row is
       missed and stands in ``signoff/pending``
     - rows ``wake_up``, ``wake_up_stretch`` and ``wake_cycles``
   * - P5
     - the drop between the master's and an output's source taps keeps a smaller form of E4 while
       master and outputs are two blocks
     - moderate
     - fixed with E4: the master's units are in the outputs' array
     - ``mirror_supply``; ``mismatch``

Review of the second release
----------------------------

The second release was reviewed as a chip would meet it: the macro drawn whole with its LEF, ENA
through slow edges, pulses on the channels and chip wiring round the macro. Each of F1 to F6 is
fixed below. Two rows of the project's own for F2, which count from ENA crossing mid-supply, are
still missed and stand open. Worst figures come from the fresh-clone CI run of 2026-12-23
(``.ci/run``, every block extracted), and figures at single corners from ``signoff sim`` runs of
the bench named, on the same day, with every block extracted unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - ENA rising through a 1 ms RC edge: ENAB freed the injector at 0.42 VDD while the core's
       PMOS switches, gated by ENA itself, still held VBP, VCP and VGM up. The bypass opened with
       VGF 137 mV below VGM, which the filter detector could not see. The outputs reached 237% of
       their running value and were still 53% off 254 us after ENA passed mid-supply
       (reproduced at tt on the second release's cells, schematic)
     - serious
     - fixed. ENA passes one input stage with hysteresis in bias_startup (an inverter whose
       pull-up gains a second PMOS while its output is high), which trips rising at 37 to 48% of
       VDD and falling at 32 to 41%, and every power-down switch and hold takes ENI or ENAB from
       it (``doc/power_down.rst``). The filter detector gained a low side that closes the bypass
       with VGF about 8 mV below VGM (``doc/startup.rst``). On the 100 us and 1 ms rising edges
       the outputs settle within 1.01 us after ENA crosses mid-supply, and never exceed 100.03% of their
       running value
     - rows ``ena_rc_rise_100us``, ``ena_rc_rise_1ms``, their ``_peak`` and ``_from_trip`` rows,
       every corner at -20 C and 85 C; ``ready_filter_low_trip``; the wake-up, standby and
       start-up rows with the input stage in place
   * - F2
     - ENA falling through a 1 ms RC edge from the running state: the split thresholds starved
       the core while the injector re-fired, the outputs chattered up to 236% of their running
       value and the supply drew 139 to 152 uA more than running (reproduced at tt on the second
       release's cells, schematic)
     - serious
     - fixed as F1. On the falling edges no output rises above its running value by more than
       0.08%, and every output is below 10% of its running value within 0.53 us of the
       input stage switching. Counted from ENA crossing mid-supply, as the project's own rows
       ``ena_rc_fall_100us`` and ``ena_rc_fall_1ms`` count it, they miss: the stage falls below
       mid-supply, and ENA needs tau ln(0.5 VDD / threshold) to get there (44.1 us on the 100 us edge and 411.5 us on the 1 ms edge, sf, -20 C at worst).
       Both rows stand in ``signoff/pending`` with the three attempts recorded in
       ``doc/failures.rst``
     - rows ``ena_rc_fall_100us`` and ``ena_rc_fall_1ms`` (open), their ``_peak`` and
       ``_from_trip`` rows, every corner at -20 C and 85 C
   * - F3
     - the LEF obstructed m5 only over the macro's own m5, so a chip wire could cross the filter.
       One 2 um m5 wire over CF coupled 73.4 fF into VGF, and one 1.8 V edge on it left every
       output 2.84 to 3.35% off at tt and 3.25 to 3.76% off at ss 20 us later (reproduced on a
       copy without the shield, extracted)
     - serious
     - fixed. A VDD plate on m5 covers the whole filter (0.53 pF more on VGF, 3.7% of CF), and
       the LEF obstructs li1 and m1 to m5 over the whole macro, so a chip wire can only pass
       outside its boundary. A wire drawn there on m1 to m5 round every side and extracted with
       the macro moves no output by a printed digit 20 us after an edge (0.0000%, tt and ss, -20
       C and 85 C) (``doc/macro.rst``)
     - row ``top_chip_wire`` (``signoff/bias_top.toml``, ``bias_top_edge`` extracted);
       ``tests/test_lef.py`` for the obstructions
   * - F4
     - the four output tracks ran side by side through the mirror's cascode row with 13.4 fF
       between neighbours. A 20 uA pulse into one channel's input node moved another output by
       up to 220.5 nA at tt (reproduced on the first mirror, extracted)
     - serious
     - fixed. VSS shields between the output tracks, carried on beside the output wires to the
       macro's edge, VDD shields between the drain tracks n1 to n4, and each output's cascodes
       grouped beside its strap (``doc/mirror.rst``). Neighbouring outputs now couple by 0.09
       fF. The largest change of another output is 6.07 nA at tt, 14.67 nA at ss, 3.43 nA at ff
       and 16.4 nA at sf on the leaves, and 16.2 nA at sf on the macro extracted whole (CI run). The
       datasheet asks the chip for shielded IOUT lines
     - rows ``crosstalk`` (tt, ss, ff, sf) and ``top_crosstalk`` (the macro, tt, ss, ff, sf)
   * - F5
     - Magic's antenna check found BYP's gate in the filter at a metal 4 ratio of 458 against
       400, from the jog that the macro drew round the filter
     - serious
     - fixed. BYP's and BYPB's jogs climb to an m5 bridge 4 um from their pins, so the gate sees
       only that short piece of m4. ``make antenna`` runs Magic's antennacheck after a full
       extraction of the macro, reports no violation, and fails on the second release's layout
     - ``make antenna``, run by ``make test`` beside the configurations; ``tests/test_antenna.py``
   * - F6
     - the LEF gave no pin a direction and ENA and the outputs no use, VSS was one 18 um piece of
       its ring and VDD its bottom side alone
     - moderate
     - fixed. Every pin has its direction and use from one table of name patterns in
       ``layout/lef.tcl``, and the rings are drawn as pins on every side
     - ``tests/test_lef.py``, which reads the built LEF back; the LEF check of
       ``signoff/bias_top.toml``
   * - Q3
     - the plan's trim range, 0.83 to 1.16 and then 0.80 to 1.21 of the untrimmed value, was sized
       for the core's mismatch alone. Built at 0.80 to 1.21, it left -0.87 steps at sf and 0.95 at
       ss, since three sigma of IREF over 30 samples read 4.0 to 4.6% with the trim and output
       mirrors' share
     - serious
     - fixed. The range is 0.75 to 1.24 of the reset code's value in steps of 0.78%, and longer
       trim units, a larger amplifier pair and longer CTAT devices cut the sigma. The row keeps
       6.4 steps at sf in the CI run of 2026-12-23, every block extracted (``doc/iref.rst``)
     - row iref_trim_range, at every corner: the bench adds three sigma of its own 30-sample
       fixed-seed mismatch run at that corner to IREF at codes 0 and 63, and needs one step to
       spare at each end

Die budget for gm times R
-------------------------

The gm times R row covers the corners without mismatch, and the mismatch row covers I1 - I2,
which does not see the part that is common to the four outputs. A die sees both, so we add the
worst corner to the mismatch spread of gm times R at typical:

============================================  ==============  ==========================
Term                                          Figure          Run
============================================  ==============  ==========================
worst corner, high side                       +2.33%          ``signoff run signoff/bias.toml --only spec``, sf, 85 C, 1.98 V (extracted)
worst corner, low side                        -0.71%          same run, ff, 85 C, 1.62 V
worst crossing, high side                     +2.33%          ``make crossings``, sf, res and cap high (extracted)
worst crossing, low side                      -1.26%          same run, fs, res and cap low
mismatch, mean plus 3 sigma                   +3.35%          ``make mismatch-wide``, 300 samples (extracted, mirror drawn)
mismatch, mean less 3 sigma                   -3.70%          same run
============================================  ==============  ==========================

The worst die reads +2.33 + 3.35 = +5.7% on the high side and -1.26 - 3.70 = -5.0% on the low
side, so the margin to the 12% of ``gmr_spread`` is 6.3 points. The project's ``gmr_mismatch``
row holds mean plus and minus three sigma to 6%, which with the corners inside 6% keeps a die
inside 12%. In CI's 30 samples it reads -3.78 to +3.01%. All figures are from 2026-12-22.

Mismatch in the gm times R budget (C1)
--------------------------------------

V(RS) is only about 50 mV, so an offset between M1 and M2 or a ratio error in M3 and M4 moves the
core current, and gm times R, nearly one to one. The first cut set its areas by hand from the
kit's Pelgrom figures and read a sigma of 1.58% (30 samples, schematic). After D2 and D3 the areas
and estimates are:

=========================  =====================  =====================
Pair                       Area (gate)            Share of gm R, sigma
=========================  =====================  =====================
M3 / M4 (pfet_01v8_lvt)    8 x 80 um2 a side      about 0.9%
M1 / MS                    16 x 40 um2 a side     about 0.7%
M1 / M2 (offset on RS)     640 / 2560 um2         about 0.5%
master unit / slave unit   960 / 1920 um2         about 0.4%
all, root sum of squares                          about 1.3%
=========================  =====================  =====================

The 300-sample runs read 1.14% on the schematic, 1.28% with the core, start-up, master and
filter extracted, and 1.17% with every block extracted and the mirror drawn
(``doc/mismatch.rst``). The die budget above adds it to the corners.
