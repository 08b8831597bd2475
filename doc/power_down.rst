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

An inverter in bias_startup (XEP, XEN) makes ENAB. Both signals go to bias_core, where the
switches sit.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
   * - bias_core
     - VDD VSS ENA ENAB VBN VBP VCP VGM SINK
   * - bias_startup
     - VDD VSS ENA ENAB VBN VBP VCP VGM VGF BYP BYPB (ENAB is an output)
   * - bias_open
     - VDD VSS ENA IOUT1 IOUT2 IOUT3 IOUT4 VBP SINK
   * - bias_top
     - VDD VSS ENA IOUT1 IOUT2 IOUT3 IOUT4

bias_filter and bias_mirror do not change.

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
     - ENA
     - VBP to VDD: M3, M4 and MNP off
   * - XPCP
     - bias_core
     - pfet_01v8, 10 / 0.5
     - ENA
     - VCP to VDD: every PMOS cascode off
   * - XPGM
     - bias_core
     - pfet_01v8, 10 / 0.5
     - ENA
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
   * - XPU1 to XPU4
     - bias_startup
     - pfet_01v8, 0.42 / 10 each
     - ENAB (VSS before)
     - the sense pull-up is cut

The switches are drawn at the core rows' unit width so that the drain reaches any track of its
row. L = 0.5 um keeps their leakage into these driven nodes at picoamperes in normal operation,
where each switch is off. The saturation bench leaves all of them out by their gates on ENA and
ENAB (``benches/saturation.py``).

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
     - ENA low, 300 us from a start with nsn, nrm and nrf at VDD, the hold node and BYP at VSS
       (bypass open) and VGF at VSS; mean over the last 100 us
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

The standby bench starts every node that only the power-down holds set at the rail that turns
something on, because such a node left to leakage can take seconds to move and no transient of a
practical length would show it. The run fails if nsn, nrm or the hold node is more than 50 mV from
its rail at the end. ENA commanded high before the supply ramps is the case of every other start-up
bench, so it needs no bench of its own.

Results
-------

The figures below come from the CI run on a fresh clone on 2026-12-23 (``.ci/run``, ``signoff run
signoff/bias.toml -j 8``), with bias_core, bias_startup, bias_filter and bias_mirror extracted from
their layouts and the kit inverter from the kit's drawn cell. Each row ran at tt, ss, ff, fs and
sf, at -20 C and 85 C, unless it says otherwise. The design runs before it (``signoff sim`` of the
same benches, the inverter from its netlist) read the same to within 0.02 nA and 0.01 points.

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
