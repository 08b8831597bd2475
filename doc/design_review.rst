Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below names the case that broke
the plan, how bad it was, what the design now does about it, and the run that keeps it covered in
this project. R1 to R9 come from the first review. C1 comes from a second reading of the plan,
which found a gap in the gm times R budget.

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
     - replica PMOS is a wide, short lvt device (W = 64 um, L = 0.35 um). Its top node reads 0.99 V at
       ss, -20 C from the tables and 0.97 V in the main bench. The slave cascode has a low VDSAT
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
     - core and replica NMOS are L = 4 um. The noise bench shows RF's noise and prints a breakdown by
       source
     - ``noise`` row at both temperatures
   * - R8
     - a saturation bench that leaves out only the switches reads a negative margin on a healthy
       circuit, from the sense device and the detector
     - moderate
     - the bench names each device it judges and each one it leaves out, with the reason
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

Mismatch in the gm times R budget (C1)
--------------------------------------

V(RS) is only about 50 mV, so an offset between M1 and M2 or a ratio error in M3 and M4 moves the
core current, and gm times R, nearly one to one. The areas were set from this budget, by hand from
the kit's Pelgrom figures before simulation:

=========================  ==================  =====================
Pair                       Area (gate)         Share of gm R, sigma
=========================  ==================  =====================
M3 / M4 (pfet_01v8_lvt)    4 x 80 um2 a side   about 1.3%
M1 / master sink           8 x 40 um2 a side   about 0.95%
M1 / M2 (offset on RS)     320 / 1280 um2      about 0.75%
master unit / slave unit   320 um2 a side      about 0.55%
all, root sum of squares                       about 1.9%
=========================  ==================  =====================

Run: ``signoff sim signoff/bias.toml mismatch --corner tt`` (schematic, 30 fixed-seed samples):
``gmr_dev_pct`` of output 1 has a sigma of 1.58% and a mean of +0.23%, so mean plus and minus
three sigma spans -4.53% to +4.98%. The worst corner in ``signoff sim signoff/bias.toml main``
(schematic) is +2.81% at ff, 85 C, 1.98 V. Corner plus three sigma is 7.8%, inside the 12% of
``gmr_spread``. The project's ``gmr_mismatch`` row holds mean plus and minus three sigma to 6%, and
``gmr_spread_stretch`` holds the corners to 6%, so the two together keep 12%. The same run gives
a sigma of 0.43% for (I1 - I2) over their mean, against the 0.5% of the ``mismatch`` row.
These figures are from the schematic; the drawn and extracted core has not been simulated.
