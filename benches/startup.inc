* Start-up from a true zero, shared by the start-up decks, which set tramp, the supply ramp time,
* tena, when ENA is commanded high, and silicon_rf before they include it. silicon_rf=1 runs RF
* at its value in silicon at the bench temperature, which ngspice misses (see RF AT ITS SILICON
* VALUE below)

.csparam tramp={tramp}
.csparam vsupply={vdd}
.csparam silicon_rf={silicon_rf}
.csparam tena={tena}
.csparam rs_kit={sw_sky130_fd_pr__res_xhigh_po_rs}

* SUPPLY
* the dc value sets the .op that gives the final values, the ramp starts the transient from zero.
* Under uic ngspice stores no sample at t = 0, so the source holds 0 V for the first 10 ns and the
* first stored sample shows the state the run starts from
.param thold=10n
.csparam thold={thold}
VSUP vsrc 0 dc {vdd} pwl(0 0 {thold} 0 {thold+tramp} {vdd})
RSUP vsrc VDD 10

* GENERATOR AND REPLICA LOADS
.include generator.inc
.include op_start.inc

* ENA DRIVER
* VCMD rises at tena and two kit inverters on the supply pass it on, so that ENA follows the
* supply once commanded. tena = 0 commands ENA high before the supply ramps, and the dc value
* holds it high for the .op that gives the final values
VCMD ncmd 0 dc {vdd} pwl(0 0 {tena+1n} 0 {tena+2n} {vdd})
XCMD ncmd 0 0 VDRV_SUP VDRV_SUP ena_in sky130_fd_sc_hd__inv_1
XENA ena_in 0 0 VDRV_SUP VDRV_SUP ENA sky130_fd_sc_hd__inv_1

* TRUE ZERO
* under uic ngspice starts from the .nodeset values (VGF 0.52 V and VBP 0.90 V at ss), so every
* node with a nodeset, and the supply, gets an explicit 0 V
.ic v(vsrc)=0 v(VDD)=0 v(xdut.vbn)=0 v(xdut.xcore.vnc)=0 v(vbp)=0 v(xdut.vcp)=0
+ v(xdut.vgm)=0 v(xdut.vgf)=0 v(xdut.byp)=0 v(xdut.bypb)=0 v(ENA)=0 v(xdut.enab)=0 v(xdut.eni)=0
+ v(xdut.xiref.sum)=0 v(xdut.xiref.vnb)=0 v(xdut.xiref.ve)=0 v(vx)=0

* FILTER TEST CURRENT
* no dc value, so it acts only in the ac run that measures RF and the RF times C time constant
ITF 0 xdut.vgf dc 0 ac 1

* TEMPERATURE PROBE
RTEMP ntemp 0 1k

.save i(vr1) i(vr2) i(vr3) i(vr4) i(viref) v(VDD) v(ENA) v(vbp) v(xdut.vgm) v(xdut.vgf) v(xdut.byp)
+ v(xdut.vcp) v(xdut.vbn) v(xdut.xiref.vg) v(xdut.xiref.gp)

.control
set wr_singlescale
set wr_vecnames

* RF AT ITS SILICON VALUE
* ngspice drops the temperature coefficient of the res_xhigh_po body, whose value is an
* expression. With silicon_rf=1 the deck defines rf_scale, and the body's sheet resistance is
* scaled by the kit's own coefficients (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom = 25 C), so
* the extracted filter cell runs as in silicon. The ac runs print RF before and after. With
* silicon_rf=0 nothing of the first op and ac run is used, so they run only with silicon_rf=1
if silicon_rf > 0
  op
  ac dec 50 1 100meg
  let temp_c = @rtemp[temp]
  let rf_sim_mohm = real(v(xdut.vgf)[0]) / 1e6
  echo "rf_sim_mohm = $&rf_sim_mohm"
  let tc1 = -1.47e-3 - 5e-7 * rs_kit
  let rise = temp_c - 25
  let rf_scale = 1 + tc1 * rise + 2.7e-6 * rise * rise
  echo "rs_kit_ohm = $&rs_kit"
  echo "rf_scale = $&rf_scale"
  alterparam rf_scale = $&rf_scale
  reset
end

* FINAL VALUES
op
let filter_gap = abs(v(xdut.vgf) - v(xdut.vgm))
if filter_gap > 1e-3
  echo "no start-up figures: a false operating point, VGF - VGM = $&filter_gap V"
  quit 1
end
let final1 = i(vr1)
let final2 = i(vr2)
let final3 = i(vr3)
let final4 = i(vr4)
let final5 = i(viref)
echo "final_a = $&final1" > finals.txt
echo "final_a = $&final2" >> finals.txt
echo "final_a = $&final3" >> finals.txt
echo "final_a = $&final4" >> finals.txt
echo "final_a = $&final5" >> finals.txt
echo "zero_start = 1" >> finals.txt

* FILTER
* RF is the real part of the impedance at VGF at 1 Hz, less the master's 1/gm (about 7 kOhm)
ac dec 50 1 100meg
let zf = mag(v(xdut.vgf))
let rf_mohm = real(v(xdut.vgf)[0]) / 1e6
meas ac f_filter when zf=zf[0]/sqrt(2) fall=1
let rf_c_us = 1e6 / (2 * pi * f_filter)
echo "rf_mohm = $&rf_mohm"
echo "rf_c_us = $&rf_c_us"

* TRANSIENT FROM ZERO
* t0 is taken from the source ramp, because the pin behind RSUP never reaches 1.62 V at ss, or
* from the command when ENA rises later
let t0 = thold + tramp * 1.62 / vsupply
if tena > t0
  let t0 = tena
end
let tstop = t0 + 5e-6 * rf_c_us
echo "t0_s = $&t0" >> finals.txt
tran 0.1u $&tstop 0 0.1u uic
let vdd_t0_v = v(VDD)[0]
let vbp_t0_v = v(vbp)[0]
echo "vdd_t0_v = $&vdd_t0_v"
echo "vbp_t0_v = $&vbp_t0_v"
wrdata startup.dat i(vr1) i(vr2) i(vr3) i(vr4) i(viref) v(VDD) v(ENA) v(vbp) v(xdut.vgm) v(xdut.vgf)
+ v(xdut.byp) v(xdut.vcp) v(xdut.vbn) v(xdut.xiref.vg) v(xdut.xiref.gp)
.endc
