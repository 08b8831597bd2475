* ENA through a slow RC edge, shared by the ena_rc decks, which set tau and falling before they
* include it. RENA and CENA stand for the chip's power-on-reset RC behind a kit inverter. A rising
* edge starts from the standby state, a falling one from the running state

.options method=gear
.param tedge=5u rena={tau/1n}
.csparam tedge={tedge}
.csparam tau={tau}
.csparam falling={falling}
.csparam vsupply={vdd}

* SUPPLY
VSUP vsrc 0 {vdd}
RSUP vsrc VDD 10

* GENERATOR AND REPLICA LOADS
.include generator.inc
.include op_start.inc

* ENA DRIVER
* the dc value of the command holds ENA high for the .op that gives the running values
VCMD ncmd 0 dc 0 pwl(0 {vdd*(1-falling)} {tedge} {vdd*(1-falling)} {tedge+1n} {vdd*falling})
XENA ncmd 0 0 VDRV_SUP VDRV_SUP ena_drive sky130_fd_sc_hd__inv_1
RENA ena_drive ENA {rena}
CENA ENA 0 1n

.save i(vsup) i(vdrv) i(vr1) i(vr2) i(vr3) i(vr4) i(viref) v(VDD) v(ENA) v(xdut.eni) v(xdut.enab)
+ v(vbp) v(xdut.vgm) v(xdut.vgf) v(xdut.byp)

.control
set wr_singlescale
set wr_vecnames

* RUNNING VALUES
op
let filter_gap = abs(v(xdut.vgf) - v(xdut.vgm))
if filter_gap > 1e-3
  echo "no edge figures: a false operating point, VGF - VGM = $&filter_gap V"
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
echo "falling = $&falling" >> finals.txt

* EDGE
* the input stage trips by 0.6 VDD rising and by 0.3 VDD falling at every corner, and the run
* stops 30 us after the later of these
let tstop = tedge + 0.92 * tau + 30e-6
if falling > 0
  let tstop = tedge + 1.21 * tau + 30e-6
end
tran 0.1u $&tstop 0 0.5u
let vhalf = vsupply / 2
let t_mid = -1
let t_trip = -1
if falling > 0
  meas tran t_mid when v(ENA)=$&vhalf fall=1
  meas tran t_trip when v(xdut.eni)=$&vhalf fall=1
else
  meas tran t_mid when v(ENA)=$&vhalf rise=1
  meas tran t_trip when v(xdut.eni)=$&vhalf rise=1
end
if t_mid < 0
  echo "no edge figures: ENA never crossed half the supply"
  quit 1
end
if t_trip < 0
  echo "no edge figures: the internal enable never switched"
  quit 1
end
echo "t0_s = $&t_mid" >> finals.txt
echo "trip_s = $&t_trip" >> finals.txt

* INPUT STAGE
* ENA where the stage trips, as a share of the supply, and its crowbar: the largest rise of the
* supply current, less the driver's, above its value at the start, until 1 us before the stage
* trips. The last microsecond is left out because the switching itself and the core's start fall
* in it
let ena_trip = -1
meas tran ena_trip find v(ENA) at=$&t_trip
let threshold_pct = 100 * ena_trip / vsupply
let idd = -i(vsup) - i(vdrv)
let before = time lt (t_trip - 1e-6)
let crowbar_ua = 1e6 * (vecmax(idd * before) - idd[0])
if ena_trip < 0
  echo "no edge figures: no ENA value at the trip"
  quit 1
end
echo "threshold_pct = $&threshold_pct"
echo "crowbar_ua = $&crowbar_ua"
wrdata startup.dat i(vr1) i(vr2) i(vr3) i(vr4) i(viref) v(ENA) v(xdut.eni)
.endc
