* Supply dip from the running state, shared by the supply_dip decks, which set vlow before they
* include it. The supply falls in 1 us to vlow, stays there 20 us and returns in 1 us

.param tdip=10u tedge=1u tlow=20u
.csparam tdip={tdip}
.csparam tedge={tedge}
.csparam tlow={tlow}

* SUPPLY
VSUP vsrc 0 dc {vdd} pwl(0 {vdd} {tdip} {vdd} {tdip+tedge} {vlow} {tdip+tedge+tlow} {vlow}
+ {tdip+2*tedge+tlow} {vdd})
RSUP vsrc VDD 10

* GENERATOR AND REPLICA LOADS
.include loaded_generator.inc
.include op_start.inc

.save i(vr1) i(vr2) i(vr3) i(vr4) v(VDD) v(vbp) v(xdut.vgm) v(xdut.vgf) v(xdut.byp) v(xdut.vcp)
+ v(xdut.vbn)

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
echo "final_a = $&final1" > finals.txt
echo "final_a = $&final2" >> finals.txt
echo "final_a = $&final3" >> finals.txt
echo "final_a = $&final4" >> finals.txt
echo "zero_start = 0" >> finals.txt

* DIP FROM THE OPERATING POINT
* t0 is the moment the source is back at its full value. The outputs are judged 20 us later,
* and the run goes on 200 us more, so that a recovery left to RF times C shows as no settling time
let t0 = tdip + 2 * tedge + tlow
let tstop = t0 + 200e-6
echo "t0_s = $&t0" >> finals.txt
echo "check_s = 20e-6" >> finals.txt
tran 0.1u $&tstop 0 0.1u
wrdata startup.dat i(vr1) i(vr2) i(vr3) i(vr4) v(VDD) v(vbp) v(xdut.vgm) v(xdut.vgf) v(xdut.byp)
+ v(xdut.vcp) v(xdut.vbn)
.endc
