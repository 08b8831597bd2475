Start-up from zero on a 1 ms supply ramp with RF at its silicon value

.param tramp=1m silicon_rf=1 tena=0

* RF SHEET RESISTANCE
* The kit's value carries a GAUSS term, which ngspice will not let a later plain .param replace,
* and which cannot refer to itself. It is written again here in the same form, from the kit's
* three resistor corners (2000 ohm/sq, 300 up or down), which the res_high_po sheet value of the
* same corner tells apart. startup.inc then sets rf_scale from the temperature
.param rf_scale=1
.param sw_sky130_fd_pr__res_xhigh_po_rs = {(2000.0 + 300.0 * corner_factor *
+ (sw_sky130_fd_pr__res_high_po_rs > 325.0 ? 1 : (sw_sky130_fd_pr__res_high_po_rs < 325.0 ? -1 : 0))) *
+ rf_scale} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)

.include startup.inc
