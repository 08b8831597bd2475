Narrow hysteresis on the ENA input stage
========================================

One of three attempts on the rows ena_rc_fall_100us and ena_rc_fall_1ms, which count from ENA
crossing half the supply on a falling RC edge (Design failures, section Falling slow-ENA rows read
from mid-supply).

XTH at 0.42 / 8 um in place of 4 / 1 um, the least pull-up that still holds a hysteresis. Only the
rising threshold comes down, because XTS is off while ENI is high and XTP against XTN alone sets the
falling threshold, which stays at 33.3 to 39.8% of VDD. Both falling rows are missed as before.

The change, to a scratch copy of the project:

.. code-block:: diff

   --- a/cells/bias_startup.spice
   +++ b/cells/bias_startup.spice
   @@ -62,7 +62,7 @@
    * Every power-down switch and hold takes ENI or ENAB from this one stage, because switches on
    * thresholds of their own fought the injector on slow edges
    XTP ntr ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=4 ad=0.37 as=0.37 pd=3.1 ps=3.1
   -XTH ntr ENA nth VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
   +XTH ntr ENA nth VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
    XTS nth ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
    XTN ntr ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42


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
   * - 1, narrow hysteresis
     - sf, -20 C
     - 34.3 / 33.3
     - 0
     - 0
     - 42.2
     - 407.1
   * -
     - sf, 85 C
     - 36.8 / 36.0
     - 0
     - 0
     - 34.0
     - 329.4
   * -
     - ff, -20 C
     - 38.3 / 37.5
     - 0
     - 0
     - 29.3
     - 287.6
   * -
     - ff, 85 C
     - 40.9 / 39.8
     - 0
     - 0
     - 23.3
     - 227.4
