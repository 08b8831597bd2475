Raised thresholds on the ENA input stage
========================================

One of three attempts on the rows ena_rc_fall_100us and ena_rc_fall_1ms, which count from ENA
crossing half the supply on a falling RC edge (Design failures, section Falling slow-ENA rows read
from mid-supply).

XTP at 12 / 1 um and XTN at 0.42 / 8 um over a diode-connected NMOS (XTD, 1 / 1 um) in its source,
XTH and XTS as built. The falling threshold reaches 50.6% of VDD at sf, -20 C and both falling rows
are met at these corners, but the rising threshold moves to 54.7 to 58.3%, above 60% at ff, 85 C,
and every rising row is missed (up to 35.0 us on the 100 us edge and 188.9 us on the 1 ms edge; at
ff, 85 C the 1 ms run ends before the stage switches and gives no figure).

The change, to a scratch copy of the project:

.. code-block:: diff

   --- a/cells/bias_startup.spice
   +++ b/cells/bias_startup.spice
   @@ -61,10 +61,11 @@
    * than mid-supply. L = 4 on XTP and XTN keeps the crowbar under 7 uA while ENA crosses slowly.
    * Every power-down switch and hold takes ENI or ENAB from this one stage, because switches on
    * thresholds of their own fought the injector on slow edges
   -XTP ntr ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=4 ad=0.37 as=0.37 pd=3.1 ps=3.1
   +XTP ntr ENA VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
    XTH ntr ENA nth VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
    XTS nth ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
   -XTN ntr ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
   +XTN ntr ENA ntd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
   +XTD ntd ntd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

    * ENABLES
    * ENI rises before ENAB falls, so the core's PMOS switches let go before the injector is freed

The four RC benches at sf and ff, -20 C and 85 C, every block from its schematic because the
start-up's layout does not match the changed stage (``signoff sim signoff/bias.toml
ena_rc_rise_100us ena_rc_rise_1ms ena_rc_fall_100us ena_rc_fall_1ms --corner sf,ff --at
temp=-20,85 --schematic -j 2``). Thresholds are ENA where ENI crosses half the supply on the 1 ms
edges, and the other columns are the settle_us figures of the four rows (limit 20 us):

.. list-table::
   :header-rows: 1

   * - Stage
     - Corner
     - Rising / falling threshold (% of VDD)
     - rise, 100 us (us)
     - rise, 1 ms (us)
     - fall, 100 us (us)
     - fall, 1 ms (us)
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
