ENA input stage without hysteresis, centred on mid-supply
=========================================================

One of three attempts on the rows ena_rc_fall_100us and ena_rc_fall_1ms, which count from ENA
crossing half the supply on a falling RC edge (Design failures, section Falling slow-ENA rows read
from mid-supply).

XTH and XTS removed, XTP at 2 / 4 um and XTN at 0.42 / 4 um over XTD at 4 / 1 um, centred on mid-
supply by a dc sweep of the stage alone. The stage switches at 46.2 to 53.5% of VDD; ena_rc_fall_1ms
reads 80.1 us at sf, -20 C and ena_rc_rise_1ms 76.7 us at ff, 85 C. The runs carry no noise, so the
chatter that a stage without hysteresis invites on a slow edge was not tested.

The change, to a scratch copy of the project:

.. code-block:: diff

   --- a/cells/bias_startup.spice
   +++ b/cells/bias_startup.spice
   @@ -61,10 +61,9 @@
    * than mid-supply. L = 4 on XTP and XTN keeps the crowbar under 7 uA while ENA crosses slowly.
    * Every power-down switch and hold takes ENI or ENAB from this one stage, because switches on
    * thresholds of their own fought the injector on slow edges
   -XTP ntr ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=4 ad=0.37 as=0.37 pd=3.1 ps=3.1
   -XTH ntr ENA nth VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
   -XTS nth ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
   -XTN ntr ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
   +XTP ntr ENA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
   +XTN ntr ENA ntd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
   +XTD ntd ntd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
