Supply current and outputs with ENA low, from a settled transient

* SUPPLY
VSUP vsrc 0 {vdd}
RSUP vsrc VDD 10

* GENERATOR, REPLICA LOADS AND ENA DRIVER
* the driver's input sits at the supply, so ENA is low throughout
.include generator.inc
XENA VDRV_SUP 0 0 VDRV_SUP VDRV_SUP ENA sky130_fd_sc_hd__inv_1

* WRONG-RAIL START
* Nodes that only leakage would set can take seconds to move, far longer than any transient, so
* every node that the power-down holds start at the rail that turns something on: the sense node
* (injectors on), the detector nodes (ready, and the low side's inverter at its threshold), the
* hold node and BYP (bypass open). The mirror gates start at their off rails, and VGF at VSS, with
* the outputs fully on. In bias_iref, the amplifier output (with the Miller cap's plate), the output
* mirror's gate line GP, the sum and the cascode bias VNB start fully on, so IREF too
.ic v(VDD)={vdd} v(vsrc)={vdd} v(ENA)=0 v(xdut.enab)={vdd} v(xdut.eni)=0
+ v(xdut.xstart.nsn)={vdd} v(xdut.xstart.nrm)={vdd} v(xdut.xstart.nrf)={vdd} v(xdut.xstart.nrl)={vdd}
+ v(xdut.xstart.nhd)=0 v(xdut.byp)=0 v(xdut.bypb)={vdd}
+ v(xdut.vbn)=0 v(xdut.xcore.vnc)=0 v(vbp)={vdd} v(xdut.vcp)={vdd} v(xdut.vgm)={vdd} v(xdut.vgf)=0
+ v(xdut.xiref.vg)=0 v(xdut.xiref.ncc)=0 v(xdut.xiref.gp)=0 v(xdut.xiref.sum)={vdd}
+ v(xdut.xiref.vnb)={vdd}

.csparam vsupply={vdd}

.save i(vsup) i(vdrv) i(vr1) i(vr2) i(vr3) i(vr4) i(viref) v(ENA) v(xdut.vgf) v(xdut.xstart.nsn)
+ v(xdut.xstart.nrm) v(xdut.xstart.nrl) v(xdut.xstart.nhd) v(xdut.xiref.vg) v(xdut.xiref.gp)
+ v(xdut.xiref.sum) v(xdut.xiref.vnb)

.control
* SETTLED TRANSIENT
* 300 us from the wrong-rail start, then the mean over the last 100 us. The run fails when a held
* node has not reached its rail by then, because the current would then not be the standby one
tran 0.5u 300u 0 0.5u uic
meas tran isup_avg avg i(vsup) from=200u to=300u
meas tran idrv_avg avg i(vdrv) from=200u to=300u
let held = vector(8)
let held[0] = abs(v(xdut.xstart.nsn)[length(time) - 1])
let held[1] = abs(v(xdut.xstart.nrm)[length(time) - 1])
let held[2] = abs(v(xdut.xstart.nrl)[length(time) - 1])
let held[3] = abs(v(xdut.xstart.nhd)[length(time) - 1] - vsupply)
let held[4] = abs(v(xdut.xiref.vg)[length(time) - 1] - vsupply)
let held[5] = abs(v(xdut.xiref.gp)[length(time) - 1] - vsupply)
let held[6] = abs(v(xdut.xiref.sum)[length(time) - 1])
let held[7] = abs(v(xdut.xiref.vnb)[length(time) - 1])
let held_error = vecmax(held)
if held_error > 0.05
  echo "no standby figures: a held node is $&held_error V from its rail at 300 us"
  quit 1
end

* VSUP's current flows into its + node, so the supply current is minus i(vsup). The ENA driver's
* own current is read in VDRV and left out. The outputs' leakage stays in, since the channels
* would draw it from this supply
let idd_na = 1e9 * (-isup_avg - idrv_avg)
let driver_na = 1e9 * idrv_avg
echo "idd_na = $&idd_na"
echo "driver_na = $&driver_na"

* OUTPUTS
* the largest magnitude of any output over the last 100 us
let last = time ge 200e-6
let out = vector(4)
let out[0] = vecmax(abs(i(vr1)) * last)
let out[1] = vecmax(abs(i(vr2)) * last)
let out[2] = vecmax(abs(i(vr3)) * last)
let out[3] = vecmax(abs(i(vr4)) * last)
let iout_off_na = 1e9 * vecmax(out)
echo "iout_off_na = $&iout_off_na"
let iref_off_na = 1e9 * vecmax(abs(i(viref)) * last)
echo "iref_off_na = $&iref_off_na"
.endc
