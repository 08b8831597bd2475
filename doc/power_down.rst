Power-down
==========

ENA turns the whole generator off. With ENA low every branch is off and IOUT1 to IOUT4 carry no
current. When ENA rises, the generator starts through the same path as at power-up: the injector
starts the core, the bypass stays closed while the master refills VGF, and it opens again once
the ready detectors agree.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ENA
     - input, 1.8 V CMOS on VDD
     - high: the generator runs; low: every branch off, IOUT1 to IOUT4 carry no current

ENA reaches bias_startup alone. There it passes one input stage with hysteresis, which makes the
internal enables ENI (active high) and ENAB (active low). Every power-down switch and hold takes
its gate from these two, so all of them move at one threshold however slowly ENA moves. The core's
ENA port is joined to ENI in bias_open, so bias_core keeps its own cell and layout.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
   * - bias_core
     - VDD VSS ENA ENAB VBN VBP VCP VGM SINK
   * - bias_startup
     - VDD VSS ENA ENAB ENI VBN VBP VCP VGM VGF BYP BYPB (ENAB and ENI are outputs)
   * - bias_open
     - VDD VSS ENA IOUT1 IOUT2 IOUT3 IOUT4 VBP SINK
   * - bias_top
     - VDD VSS ENA IOUT1 IOUT2 IOUT3 IOUT4

bias_filter and bias_mirror do not change.

Input stage
-----------

The stage is an inverter (XTP, XTN) whose pull-up gains a second PMOS (XTH, through the switch
XTS on ENI) while its output ntr is high. ENA rising must therefore pull down against the stronger
pull-up, and the stage trips higher than on the way down. Two inverters follow it, XIP and XIN
for ENI and XEP and XEN for ENAB, so that ENI rises before ENAB falls. On a wake-up the core's PMOS
switches let go before the injector is freed, and on a power-down they close first.

.. list-table::
   :header-rows: 1

   * - Device
     - Type, W / L (um)
     - Reason
   * - XTP
     - pfet_01v8, 1.26 / 4
     - sets the falling threshold against XTN; L = 4 um holds the crowbar to a few microamperes
   * - XTN
     - nfet_01v8, 0.42 / 4
     - the pull-down, long for the same reason
   * - XTH, XTS
     - pfet_01v8, 4 / 1 and 0.42 / 0.5
     - the added pull-up while ntr is high, which sets the hysteresis
   * - XIP, XIN, XEP, XEN
     - pfet_01v8 1 / 0.5, nfet_01v8 0.5 / 0.5
     - buffers for ENI and ENAB, which drive the switch gates of the core

We put the rising threshold below mid-supply at every corner, so that on a slow rising edge the
generator starts no later than ENA crossing half the supply. A stage built on an inverter cannot
hold both thresholds within a few percent of mid-supply, since its switching point moves by
about 11% of VDD over the corners and temperatures, so the falling threshold sits lower still. The
thresholds below are ENA where ENI crosses half the supply in the 1 ms benches, and the crowbar is
the largest rise of the supply current up to 1 us before the stage trips on the rising edges
(``signoff sim signoff/bias.toml ena_rc_rise_1ms ena_rc_fall_1ms ena_rc_rise_100us -j 2``, every
block extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising (% of VDD)
     - Falling (% of VDD)
     - Hysteresis (mV)
     - Crowbar (uA)
   * - tt, -20 C
     - 40.9
     - 37.0
     - 71
     - 1.7
   * - tt, 85 C
     - 46.4
     - 39.5
     - 124
     - 2.4
   * - ss, -20 C
     - 40.0
     - 36.4
     - 59
     - 1.7
   * - ss, 85 C
     - 44.9
     - 39.2
     - 92
     - 1.5
   * - ff, -20 C
     - 42.8
     - 37.5
     - 105
     - 4.2
   * - ff, 85 C
     - 48.2
     - 39.8
     - 166
     - 6.7
   * - fs, -20 C
     - 42.2
     - 38.5
     - 60
     - 1.6
   * - fs, 85 C
     - 47.3
     - 41.3
     - 97
     - 1.5
   * - sf, -20 C
     - 36.8
     - 33.2
     - 59
     - 1.7
   * - sf, 85 C
     - 41.8
     - 36.0
     - 95
     - 1.7

The crowbar is at most 6.7 uA (ff, 85 C) and flows only while ENA sits between the rails. The
second release's plain inverter on ENA drew 139 to 152 uA on a slow edge at tt, most of it the
fight between the injector and the core's switches.

Switches and holds
------------------

.. list-table::
   :header-rows: 1

   * - Device
     - Block
     - Type, W / L (um)
     - Gate
     - With ENA low
   * - XPBN
     - bias_core
     - nfet_01v8, 10 / 0.5
     - ENAB
     - VBN to VSS: M1, M2, MS, the VCP sink and every detector sink off
   * - XPNC
     - bias_core
     - nfet_01v8, 10 / 0.5
     - ENAB
     - VNC to VSS: the NMOS cascodes off
   * - XPBP
     - bias_core
     - pfet_01v8, 10 / 0.5
     - ENI (the core's ENA port)
     - VBP to VDD: M3, M4 and MNP off
   * - XPCP
     - bias_core
     - pfet_01v8, 10 / 0.5
     - ENI (the core's ENA port)
     - VCP to VDD: every PMOS cascode off
   * - XPGM
     - bias_core
     - pfet_01v8, 10 / 0.5
     - ENI (the core's ENA port)
     - VGM to VDD: the master off, and VGF with it through the closed bypass
   * - XPSN
     - bias_startup
     - nfet_01v8, 0.42 / 0.5
     - ENAB
     - holds the sense node nsn, so the injectors stay off
   * - XPRM
     - bias_startup
     - nfet_01v8, 0.42 / 0.5
     - ENAB
     - holds the master detector's node nrm low, so the hold node rises and the bypass closes
   * - XPRL
     - bias_startup
     - nfet_01v8, 0.42 / 0.5
     - ENAB
     - holds the filter detector's low-side node nrl at VSS, where its inverter draws nothing
   * - XPU1 to XPU4
     - bias_startup
     - pfet_01v8, 0.42 / 10 each
     - ENAB (VSS before)
     - the sense pull-up is cut

The switches are drawn at the core rows' unit width so that the drain reaches any track of its
row. L = 0.5 um keeps their leakage into these driven nodes at picoamperes in normal operation,
where each switch is off. The saturation bench leaves all of them out by their gates on the core's
ENA and ENAB ports (``benches/saturation.py``), and its list of left-out devices names the input
stage and the low-side detector of bias_startup too.

Two points of the design are not obvious:

- A pull-up that is only cut leaves nsn to leakage. At ff, 85 C it then rises far enough to turn
  the injectors on, and they pull VBP and VCP down against the switches, which costs hundreds of
  microamperes. XPSN holds nsn at VSS, and the pull-up's gates go to ENAB.
- VGF carries no switch. An off minimum-length PMOS on VGF leaks about 1.5 nA through RF at ff,
  85 C, which lifts VGF by 2.8 mV and lowers every output by 3.2% in normal operation. Instead,
  XPRM keeps the bypass closed, so VGF follows VGM to VDD, and CF stays charged to VDD. Any device
  that must ever sit on VGF is a pfet_01v8 at L = 0.5 um or longer.

Benches
-------

Every bench drives ENA from the kit's ``sky130_fd_sc_hd__inv_1`` on the bench supply, behind its
own 0 V probe (VDRV), so ENA has real edges and a real source impedance. The benches that are not
about power-down tie the inverter's input to ground (``benches/loaded_generator.inc``). The start-up
and dip benches command ENA through two such inverters, so that ENA follows the supply ramp. The
configurations include the kit's standard-cell netlist for this inverter.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Figures
   * - standby
     - ENA low, 300 us from a start with nsn, nrm, nrf and nrl at VDD, the hold node and BYP at
       VSS (bypass open) and VGF at VSS; mean over the last 100 us
     - idd_na, the supply current less the driver's, outputs included; iout_off_na, the largest
       output magnitude over the last 100 us
   * - wake
     - from the standby operating point, ENA rises at 40 us
     - settle_us from ENA crossing half the supply, by settle.py
   * - wake_cycles
     - from the running state, ENA low for 1 us then high for 25 us, ten times
     - within_pct, the lowest over the ten rises of 100% less the largest deviation of an output
       from final 20 us after the rise (cycles.py)
   * - startup_ena_during, startup_ena_after
     - 1 us ramp from a true zero, ENA commanded high half-way up the ramp or 5 us after it
     - settle_us from the later of the supply reaching 1.62 V and ENA rising
   * - supply_dip_ena
     - the 0.9 V dip from the running state, ENA low from half-way through the dip until 30 us
       after the supply is back
     - within_pct 20 us after ENA rises, settle_us, and iout_off_na while ENA is low
   * - ena_rc_rise_100us, ena_rc_rise_1ms
     - from the standby operating point, the driver's output steps at 5 us and reaches ENA
       through RENA and CENA (1 nF, time constant 100 us or 1 ms); the run stops 30 us after ENA
       reaches 0.6 of the supply
     - settle_us from ENA crossing half the supply until every output stays within 10% of its
       .op value, and settle_trip_us from the input stage switching (ENI crossing half the
       supply); peak_pct, the highest output over the whole run against its running value
       (ena_edge.py); threshold_pct, trip_us and crowbar_ua of the input stage
   * - ena_rc_fall_100us, ena_rc_fall_1ms
     - the same edges falling from the running state; the run stops 30 us after ENA falls to
       0.3 of the supply
     - settle_us from ENA crossing half the supply until every output stays below 10% of its
       running value; the other figures as above

The standby bench starts every node that only the power-down holds set at the rail that turns
something on, because such a node left to leakage can take seconds to move and no transient of a
practical length would show it. The run fails if nsn, nrm, nrl or the hold node is more than
50 mV from its rail at the end. ENA commanded high before the supply ramps is the case of every other start-up
bench, so it needs no bench of its own.

RENA and CENA stand for a power-on-reset RC or a slow level shifter on the chip. The RC benches
read currents with ``.options method=gear``, since trapezoidal integration rang falsely on fast
current edges here. Each run takes 2 to 13 s of single-threaded ngspice with every block
extracted, 274 s for all 40 points.

Results
-------

The figures below come from the CI run on a fresh clone on 2026-12-23 (``.ci/run``, ``signoff run
signoff/bias.toml -j 8``), with bias_core, bias_startup, bias_filter and bias_mirror extracted from
their layouts and the kit inverter from the kit's drawn cell. Each row ran at tt, ss, ff, fs and
sf, at -20 C and 85 C, unless it says otherwise. The design runs before it (``signoff sim`` of the
same benches, the inverter from its netlist) read the same to within 0.02 nA and 0.01 points.
They predate the input stage, and the rows it could move were run again with it (below).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - standby_current
     - 1 uA (stretch 100 nA)
     - 17.3 nA (0.26 nA at ss, -20 C)
     - fs, 85 C
   * - standby_outputs
     - 10 nA
     - 0.30 nA
     - ss, 85 C
   * - wake_up
     - 20 us (stretch 5 us)
     - 7.39 us (3.75 us at ff, 85 C), stretch missed at 7 of 10 points
     - sf, -20 C
   * - wake_cycles (tt and ss)
     - at least 90%
     - 99.81%
     - tt, -20 C
   * - startup_ena_during
     - 20 us
     - 7.18 us
     - sf, -20 C
   * - startup_ena_after
     - 20 us
     - 7.40 us
     - sf, -20 C
   * - supply_dip_ena
     - at least 90%
     - 99.79%
     - tt, -20 C
   * - supply_dip_ena_off
     - 10 nA
     - 3.46 nA
     - sf, 85 C

The standby current is junction and subthreshold leakage of the large NMOS arrays, which the fast
NMOS corner at 85 C sets. No held node left its rail in any run. The wake-up takes the core's start
through the injector and then the refill of VGF from VDD, about 57 pC at about 20 uA, so it stays
above the 5 us stretch at the slow corners. The stretch row stands in ``signoff/pending``. A wake-up
takes as long as the 1 us ramp from a true zero (startup_fast, 7.18 us at sf, -20 C in the same
configuration), as expected from the shared path.

Rows that the power-down could move were run again with the switches in place and every block
extracted, at tt and at the corner that binds them (``signoff sim`` of each bench at that corner):

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - With power-down
     - First release
   * - main, gm times R deviation
     - ff, 85 C, 1.98 V
     - -0.394%
     - -0.393% (same command on the first release)
   * - main, output 1
     - ff, 85 C, 1.98 V
     - 26.00 uA
     - 26.00 uA
   * - noise
     - ff, 85 C
     - 7.48 nA
     - 7.48 nA
   * - startup_fast
     - sf, -20 C
     - 7.18 us
     - 7.16 us
   * - startup_ramp_10us
     - sf, -20 C
     - 5.82 us
     - 5.79 us
   * - saturation
     - ss
     - 34.9 mV
     - 34.9 mV
   * - supply_rejection
     - sf, -20 C
     - 1.26 uA/V
     - 1.24 uA/V
   * - idd
     - tt
     - 34.49 uA
     - 34.49 uA

zero_state read 100% at tt and ss, the supply dips at sf at least 99.84%, and the loop gain,
supply and bypass rows at tt were met as before. The first-release figures are those of the
README, except where the row says otherwise. The closed bypass puts no switch on VGF, so the
outputs at ff, 85 C move by under 0.01%.

Slow ENA edges
~~~~~~~~~~~~~~

We ran the four RC benches at every corner and both temperatures with every block extracted
(``signoff sim signoff/bias.toml ena_rc_rise_100us ena_rc_rise_1ms ena_rc_fall_100us
ena_rc_fall_1ms -j 2``). Settling counts from ENA crossing half the supply, and 0 us means every
output was within 10% of its final value before that.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - ena_rc_rise_100us
     - 20 us
     - 0.95 us
     - fs, 85 C
   * - ena_rc_rise_1ms
     - 20 us
     - 0 us
     - every corner
   * - ena_rc_fall_100us
     - 20 us
     - 44.1 us, missed (20.6 us at best)
     - sf, -20 C
   * - ena_rc_fall_1ms
     - 20 us
     - 411.5 us, missed (191.8 us at best)
     - sf, -20 C
   * - ena_rc_rise_100us_from_trip, ena_rc_rise_1ms_from_trip
     - 20 us
     - 7.54 us
     - sf, -20 C
   * - ena_rc_fall_100us_from_trip, ena_rc_fall_1ms_from_trip
     - 20 us
     - 0.44 us and 0.54 us
     - sf, -20 C
   * - peak of every output, all four benches
     - 110%
     - 100.11%
     - ff, 85 C, falling

The outputs never rise above their running value by more than 0.11%, and neither edge chatters.
Counted from the input stage switching, a slow rising edge settles as fast as the wake-up bench
(7.54 us against 7.54 us at sf, -20 C), and on the falling edges the outputs are below 10% of their
running value within 0.54 us. The two falling rows miss only because they count from mid-supply
while the stage falls at 32 to 41% of VDD, and ENA needs tau ln(0.5 VDD / threshold) to get there
(20 to 44 us on the 100 us edge, 192 to 411 us on the 1 ms edge). Both stand in ``signoff/pending``.
Meeting them would take a falling threshold within about 1% of mid-supply on the 1 ms edge, which no
hysteresis allows.

We tried three other input stages, each on the schematic at sf and ff, at -20 C and 85 C (Design
failures, Falling slow-ENA rows read from mid-supply). Narrowing the hysteresis lowers only the
rising threshold, because XTP and XTN alone set the falling one. A diode under XTN raises both
thresholds and meets the falling rows, but the stage then rises at 55 to 63% of VDD and every rising
row misses (188.9 us on the 1 ms edge at sf, 85 C, and no switching within the run at ff, 85 C). A
stage without hysteresis, centred on mid-supply, still spreads over 46 to 54% of VDD and misses both
1 ms rows by about 60 us. We kept the stage as built, which meets the rising rows and turns the
outputs off within 0.54 us of its own threshold.

The same benches on the second release's cells at tt (schematic) reproduce the fault recorded in
Design failures (Slow ENA edges split the power-down thresholds): outputs up to 237% of their running value and still 53% off 254 us after
mid-supply on the rising 1 ms edge, and a supply current 139 to 152 uA above its running value
on the falling one.

Rows run again with the input stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We first ran each bench at tt and at the corner that binds it, and then the whole spec group of
the generator's configuration (``signoff run signoff/bias.toml --only spec -j 2``, 40 min, every
block extracted). Every row was met there except the two falling rows above and the third
release's rows, all of which stand in ``signoff/pending``. The worst values over every corner and
temperature from that run:

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - With the input stage
     - Second release
   * - wake_up
     - sf, -20 C
     - 7.54 us
     - 7.39 us
   * - startup_ena_during
     - sf, -20 C
     - 7.18 us
     - 7.18 us
   * - startup_ena_after
     - sf, -20 C
     - 7.55 us
     - 7.40 us
   * - standby_current
     - fs, 85 C
     - 17.3 nA
     - 17.3 nA
   * - standby_outputs
     - ss, 85 C
     - 0.31 nA
     - 0.30 nA
   * - zero_state
     - every corner
     - 99.99%
     - 100.0%
   * - startup_fast_ramp
     - sf, -20 C
     - 7.18 us
     - 7.18 us
   * - startup_ramp_10us
     - sf, -20 C
     - 5.76 us
     - 5.82 us
   * - supply_dip_0v9
     - ff, -20 C
     - 99.90%
     - 99.82%
   * - supply_dip_ena
     - ff, -20 C
     - 99.86%
     - 99.79% (tt, -20 C)
   * - supply_dip_ena_off
     - sf, 85 C
     - 3.52 nA
     - 3.46 nA
   * - wake_cycles
     - tt, -20 C
     - 99.90%
     - 99.81%
   * - ready_master_trip (30 samples)
     - tt, ss, ff
     - 66.0 to 82.0%
     - 66.7 to 81.7%
   * - ready_filter_trip (30 samples)
     - tt, ss, ff
     - 5.37 to 13.54 mV
     - 5.1 to 13.4 mV
   * - ready_filter_low_trip (30 samples, new)
     - tt, ss, ff
     - 4.57 to 12.41 mV
     - none
   * - saturation
     - ss
     - 34.9 mV
     - 34.9 mV
   * - supply_current
     - tt
     - 34.84 uA
     - 34.49 uA
   * - bypass_no_chatter
     - fs, 85 C
     - 0.0080%
     - 0.0086%

The wake-up and the start with ENA commanded after the ramp are 0.15 us slower at sf, -20 C, and
the wake-up still misses its 5 us stretch. The supply current
rose by the low-side detector's 0.35 uA and stays inside the 35 uA budget.
``signoff run signoff/bias_startup.toml -j 2`` ends SIGNOFF PASS (Magic and KLayout DRC clean,
LVS matched, startup_zero_state 99.99%, 163.5 x 49.9 um, 8,162 um2).

IREF with ENA low and on wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

bias_iref takes ENI and ENAB from the input stage like the core. With ENA low, XSG and XSP pull VG
and the output mirror's gate line GP to VDD, and XSS and XSN pull the sum and VNB to VSS. The
standby bench starts those four nodes, and the Miller cap's plate with VG, at the rail that turns
IREF fully on, and fails if any of them is more than 50 mV from its off rail at 300 us. It prints
iref_off_na, the largest IREF magnitude over the last 100 us, and supply_dip_ena prints the same
over the window of its iout_off_na. The rows standby_iref and supply_dip_ena_iref_off hold both
under 10 nA at every corner and both temperatures. The wake-up, wake-cycle, ENA and RC edge
benches judge IREF as a fifth output (Start-up, section IREF in the start-up benches).

The fresh-clone CI run of 2026-12-23 (``.ci/run``) ran each of these benches with every block
extracted, bias_iref included, at every corner and both temperatures (wake_cycles at tt and ss).
The last column says what sets the worst value, read from each run's waveforms at its worst
corner; "not split" where that was not read.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Set by
   * - standby_current
     - 1 uA (stretch 100 nA)
     - 64.5 nA
     - fs, 85 C
     - IREF's leakage into its load is part of it (17.3 nA before bias_iref)
   * - standby_outputs
     - 10 nA
     - 0.26 nA
     - ss, 85 C
     - the outputs
   * - standby_iref
     - 10 nA
     - 0.35 nA
     - tt, -20 C
     - IREF
   * - wake_up
     - 20 us (stretch 5 us)
     - 8.91 us, stretch missed
     - fs, 85 C
     - IREF (the outputs 5.79 us there, 7.51 us at sf, -20 C)
   * - wake_cycles
     - at least 90%
     - 99.91%
     - ss, -20 C
     - not split
   * - startup_ena_during
     - 20 us
     - 8.79 us
     - fs, 85 C
     - IREF (the outputs 5.39 us)
   * - startup_ena_after
     - 20 us
     - 8.77 us
     - fs, 85 C
     - IREF (the outputs 5.76 us)
   * - supply_dip_ena
     - at least 90%
     - 99.90%
     - ff, -20 C
     - not split
   * - supply_dip_ena_off
     - 10 nA
     - 3.49 nA
     - sf, 85 C
     - the outputs
   * - supply_dip_ena_iref_off
     - 10 nA
     - 1.08 nA
     - ff, 85 C
     - IREF
   * - ena_rc_rise_100us and _1ms, from mid-supply
     - 20 us
     - 4.03 us and 0 us
     - fs, 85 C
     - IREF (the outputs 0.94 us)
   * - ena_rc_rise_100us and _1ms, from the stage switching
     - 20 us
     - 8.89 us and 8.85 us
     - fs, 85 C
     - not split
   * - ena_rc_rise_100us_peak and _1ms_peak
     - 110%
     - 100.62%
     - ff, 85 C
     - IREF (the outputs 99.99%)
   * - ena_rc_fall_100us and _1ms, from mid-supply
     - 20 us
     - 44.2 us and 412.0 us, missed as before
     - sf, -20 C
     - the outputs
   * - ena_rc_fall_100us and _1ms, from the stage switching
     - 20 us
     - 0.45 us and 0.56 us
     - sf, -20 C
     - not split
   * - ena_rc_fall_100us_peak and _1ms_peak
     - 110%
     - 100.57% and 100.47%
     - ff, -20 C
     - IREF on the 100 us edge (the outputs 100.05%)

An earlier cut of bias_iref, run from its schematic, missed standby_iref and
supply_dip_ena_iref_off (28.6 nA at fs, 85 C, leakage of the lvt output units) and the rising
peak rows (122 to 126%, the Miller cap's charge through the CTAT branch). Design failures
records both and their fixes; the rows above are met.
