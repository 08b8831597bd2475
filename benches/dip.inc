* Supply dip from the running state, shared by the supply_dip decks, which set vlow and ena_dip
* before they include it. The supply falls in 1 us to vlow, stays there 20 us and returns in 1 us.
* With ena_dip=1, ENA falls half-way through the dip and rises 30 us after the supply is back

.param tdip=10u tedge=1u tlow=20u
.csparam tdip={tdip}
.csparam tedge={tedge}
.csparam tlow={tlow}
.param toff={tdip+tedge+tlow/2} ton={tdip+2*tedge+tlow+30u}
.csparam ena_dip={ena_dip}
.csparam toff={toff}
.csparam ton={ton}

* SUPPLY
VSUP vsrc 0 dc {vdd} pwl(0 {vdd} {tdip} {vdd} {tdip+tedge} {vlow} {tdip+tedge+tlow} {vlow}
+ {tdip+2*tedge+tlow} {vdd})
RSUP vsrc VDD 10

* GENERATOR AND REPLICA LOADS
.include generator.inc
.include op_start.inc

* ENA DRIVER
* the command VCMD passes through two kit inverters on the supply, so ENA follows the supply
VCMD ncmd 0 pwl(0 {vdd} {toff} {vdd} {toff+1n} {vdd*(1-ena_dip)} {ton} {vdd*(1-ena_dip)}
+ {ton+1n} {vdd})
XCMD ncmd 0 0 VDRV_SUP VDRV_SUP ena_in sky130_fd_sc_hd__inv_1
XENA ena_in 0 0 VDRV_SUP VDRV_SUP ENA sky130_fd_sc_hd__inv_1

.save i(vr1) i(vr2) i(vr3) i(vr4) i(viref) v(VDD) v(ENA) v(vbp) v(xdut.vgm) v(xdut.vgf) v(xdut.byp)
+ v(xdut.vcp) v(xdut.vbn)

.control
set wr_singlescale
set wr_vecnames

* FINAL VALUES
op
let filter_gap = abs(v(xdut.vgf) - v(xdut.vgm))
if filter_gap > 1e-3
  echo "no dip figures: a false operating point, VGF - VGM = $&filter_gap V"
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
echo "zero_start = 0" >> finals.txt

* DIP FROM THE OPERATING POINT
* t0 is the moment the source is back at its full value, or the command's rise with ena_dip. The
* outputs are judged 20 us later, and the run goes on 200 us more, so that a recovery left to RF
* times C shows as no settling time
let t0 = tdip + 2 * tedge + tlow
if ena_dip > 0
  let t0 = ton
end
let tstop = t0 + 200e-6
echo "t0_s = $&t0" >> finals.txt
echo "check_s = 20e-6" >> finals.txt
tran 0.1u $&tstop 0 0.1u
* outputs and IREF while ENA is low, from 10 us after the supply is back until ENA rises
if ena_dip > 0
  let off = time ge (tdip + 2 * tedge + tlow + 10e-6) and time le ton
  let out = vector(4)
  let out[0] = vecmax(abs(i(vr1)) * off)
  let out[1] = vecmax(abs(i(vr2)) * off)
  let out[2] = vecmax(abs(i(vr3)) * off)
  let out[3] = vecmax(abs(i(vr4)) * off)
  let iout_off_na = 1e9 * vecmax(out)
  echo "iout_off_na = $&iout_off_na"
  let iref_off_na = 1e9 * vecmax(abs(i(viref)) * off)
  echo "iref_off_na = $&iref_off_na"
end
wrdata startup.dat i(vr1) i(vr2) i(vr3) i(vr4) i(viref) v(VDD) v(ENA) v(vbp) v(xdut.vgm) v(xdut.vgf)
+ v(xdut.byp) v(xdut.vcp) v(xdut.vbn)
.endc
