Power-down for 1 us, then running for 25 us, ten times from the running state

.param tfirst=10u tlow=1u period=26u cycles=10
.csparam cycles={cycles}

* SUPPLY
VSUP vsrc 0 {vdd}
RSUP vsrc VDD 10

* GENERATOR, REPLICA LOADS AND ENA DRIVER
* each pulse of the driver's input holds ENA low for tlow; 1 ns edges
.include generator.inc
.include op_start.inc
VENAIN ena_in 0 dc 0 pulse(0 {vdd} {tfirst} 1n 1n {tlow} {period} {cycles})
RENAIN ena_in ena_drive 100
XENA ena_drive 0 0 VDRV_SUP VDRV_SUP ENA sky130_fd_sc_hd__inv_1

.save i(vr1) i(vr2) i(vr3) i(vr4) i(viref) v(VDD) v(ENA) v(xdut.vgm) v(xdut.vgf) v(xdut.byp)

.control
set wr_singlescale
set wr_vecnames

* FINAL VALUES
op
let filter_gap = abs(v(xdut.vgf) - v(xdut.vgm))
if filter_gap > 1e-3
  echo "no cycle figures: a false operating point, VGF - VGM = $&filter_gap V"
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
echo "cycles = $&cycles" >> finals.txt

* CYCLES
* every output is judged 20 us after each rise of ENA, 4 us before the next fall
echo "check_s = 20e-6" >> finals.txt
tran 0.05u 280u 0 0.05u
wrdata startup.dat i(vr1) i(vr2) i(vr3) i(vr4) i(viref) v(VDD) v(ENA) v(xdut.vgm) v(xdut.vgf)
+ v(xdut.byp)
.endc
