* Start-up from zero, shared by the startup_fast and startup_slow decks, which set tramp, the
* supply ramp time, before they include it

.csparam tramp={tramp}
.csparam vdd={vdd}

* SUPPLY
* the dc value sets the .op that gives the final values, the ramp starts the transient from zero
VSUP vsrc 0 dc {vdd} pwl(0 0 {tramp} {vdd})
RSUP vsrc VDD 10

* GENERATOR AND REPLICA LOADS
.include loaded_generator.inc
.include op_start.inc

* FILTER TEST CURRENT
* no dc value, so it acts only in the ac run that measures the RF times C time constant
ITF 0 xdut.vgf dc 0 ac 1

.save i(vr1) i(vr2) i(vr3) i(vr4) v(xdut.vgf) v(xdut.vgm)

.control
set wr_singlescale
set wr_vecnames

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
echo "final_a = $&final1" > finals.txt
echo "final_a = $&final2" >> finals.txt
echo "final_a = $&final3" >> finals.txt
echo "final_a = $&final4" >> finals.txt

* FILTER TIME CONSTANT
ac dec 50 10 100meg
let zf = mag(v(xdut.vgf))
meas ac f_filter when zf=zf[0]/sqrt(2) fall=1
let rf_c_us = 1e6 / (2 * pi * f_filter)
echo "rf_c_us = $&rf_c_us"

* TRANSIENT FROM ZERO
* t0 is taken from the source ramp, because the pin behind RSUP never reaches 1.62 V at ss
let t0 = tramp * 1.62 / vdd
let tstop = t0 + 5e-6 * rf_c_us
echo "t0_s = $&t0" >> finals.txt
tran 0.1u $&tstop 0 0.1u uic
wrdata startup.dat i(vr1) i(vr2) i(vr3) i(vr4)
.endc
