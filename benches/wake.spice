Wake-up: ENA rises after 40 us in power-down

.param twake=40u
.csparam twake={twake}

* SUPPLY
VSUP vsrc 0 {vdd}
RSUP vsrc VDD 10

* GENERATOR, REPLICA LOADS AND ENA DRIVER
* the driver's input holds ENA low until twake, then falls in 1 ns. Its dc value holds ENA high
* for the .op that gives the final values
.include generator.inc
.include op_start.inc
VENAIN ena_in 0 dc 0 pwl(0 {vdd} {twake} {vdd} {twake+1n} 0)
RENAIN ena_in ena_drive 100
XENA ena_drive 0 0 VDRV_SUP VDRV_SUP ENA sky130_fd_sc_hd__inv_1

.save i(vr1) i(vr2) i(vr3) i(vr4) i(viref) v(VDD) v(ENA) v(vbp) v(xdut.vgm) v(xdut.vgf) v(xdut.byp)
+ v(xdut.vcp) v(xdut.vbn)

.control
set wr_singlescale
set wr_vecnames

* FINAL VALUES
op
let filter_gap = abs(v(xdut.vgf) - v(xdut.vgm))
if filter_gap > 1e-3
  echo "no wake-up figures: a false operating point, VGF - VGM = $&filter_gap V"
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

* FROM POWER-DOWN
* the transient starts from the standby operating point, with the driver's input high. t0 is
* where ENA crosses half the supply
tran 0.05u 200u 0 0.05u
meas tran t_ena when v(ENA)=0.9 rise=1
let t0 = t_ena
echo "t0_s = $&t0" >> finals.txt
let iout_off = vector(4)
let iout_off[0] = abs(i(vr1)[0])
let iout_off[1] = abs(i(vr2)[0])
let iout_off[2] = abs(i(vr3)[0])
let iout_off[3] = abs(i(vr4)[0])
let start_off_na = 1e9 * vecmax(iout_off)
echo "start_off_na = $&start_off_na"
let start_iref_off_na = 1e9 * abs(i(viref)[0])
echo "start_iref_off_na = $&start_iref_off_na"
wrdata startup.dat i(vr1) i(vr2) i(vr3) i(vr4) i(viref) v(VDD) v(ENA) v(vbp) v(xdut.vgm) v(xdut.vgf)
+ v(xdut.byp) v(xdut.vcp) v(xdut.vbn)
.endc
