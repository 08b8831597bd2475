Chip wire round the drawn macro: output change 20 us after each 1.8 V edge on it

.param trise=2u tfall=32u settle=20u tend=52.5u
.csparam trise={trise} tfall={tfall} settle={settle} tend={tend}
.options method=gear

* SUPPLY
* 10 ohm source impedance for the pad, bond wire and supply rail
VSUP vsrc 0 {vdd}
RSUP vsrc VDD 10

* MACRO, WIRE AND REPLICA LOADS
* AGG is one net drawn on m1 to m5 just outside every side of the macro where its LEF lets a chip
* route, so its coupling to the macro's nets comes from the extraction of bias_top_edge
.include replica_pair.spice
XDUT VDD 0 ENA IOUT1 IOUT2 IOUT3 IOUT4 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 AGG bias_top_edge

CWO1 IOUT1 0 200f
CWO2 IOUT2 0 200f
CWO3 IOUT3 0 200f
CWO4 IOUT4 0 200f

VR1 IOUT1 T1 0
VR2 IOUT2 T2 0
VR3 IOUT3 T3 0
VR4 IOUT4 T4 0
XR1 T1 X1 0 replica_pair
XR2 T2 X2 0 replica_pair
XR3 T3 X3 0 replica_pair
XR4 T4 X4 0 replica_pair

* ENABLE
* held high by a kit inverter on the macro's supply, its input on ground
XENA 0 0 0 VDD VDD ENA sky130_fd_sc_hd__inv_1

* TRIM
* code 32, the register's reset value, from six kit inverters on the macro's supply: an inverter
* whose input is tied to VDD drives its bit low
XTR0 VDD 0 0 VDD VDD TRIM0 sky130_fd_sc_hd__inv_1
XTR1 VDD 0 0 VDD VDD TRIM1 sky130_fd_sc_hd__inv_1
XTR2 VDD 0 0 VDD VDD TRIM2 sky130_fd_sc_hd__inv_1
XTR3 VDD 0 0 VDD VDD TRIM3 sky130_fd_sc_hd__inv_1
XTR4 VDD 0 0 VDD VDD TRIM4 sky130_fd_sc_hd__inv_1
XTR5 0 0 0 VDD VDD TRIM5 sky130_fd_sc_hd__inv_1

* REFERENCE LOAD
* IREF into 200 fF of wire and an NMOS diode, as in the main bench of the macro. Its probe is VR5,
* so that IREF is read and judged as a fifth output
CWIR IREF 0 200f
VR5 IREF TIREF 0
XIRL TIREF TIREF 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CHIP WIRE DRIVER
* a kit inverter on the chip's own 1.8 V logic rail drives the wire from low to high at trise and
* back at tfall; its input is squared by a first kit inverter
VLOGIC vlogic_src 0 1.8
RLOGIC vlogic_src VLOGIC 1
VAGGIN agg_in 0 dc 0 pulse(0 1.8 {trise} 100p 100p {tfall - trise} 1)
XAGG1 agg_in 0 0 VLOGIC VLOGIC agg_mid sky130_fd_sc_hd__inv_1
XAGG2 agg_mid 0 0 VLOGIC VLOGIC AGG sky130_fd_sc_hd__inv_4

* OPERATING POINT START
* as in the main bench of the macro, one level down
.nodeset v(xdut.xtop.xopen.vbn)=0.43 v(xdut.xtop.xopen.xcore.vnc)=0.66 v(xdut.xtop.vbp)={vdd-0.68}
+ v(xdut.xtop.xopen.vcp)={vdd-0.79} v(xdut.xtop.xopen.vgm)={vdd-1.1} v(xdut.xtop.xopen.vgf)={vdd-1.1}
+ v(xdut.xtop.xopen.byp)=0 v(xdut.xtop.xopen.bypb)={vdd}

.save i(vr1) i(vr2) i(vr3) i(vr4) i(vr5) v(AGG) v(VDD) v(xdut.xtop.xopen.vgf) v(xdut.xtop.xopen.vgm)

.control
op
let filter_gap = abs(v(xdut.xtop.xopen.vgf) - v(xdut.xtop.xopen.vgm))
if filter_gap > 1e-3
  echo "no chip-wire figures: a false operating point, VGF - VGM = $&filter_gap V"
  quit 1
end

tran 2n $&tend 0 50n
let vagg_high = 0
meas tran vagg_high find v(agg) at={(trise + tfall) / 2}
if vagg_high < 1.7
  echo "no chip-wire figures: the wire reached $&vagg_high V between its edges"
  quit 1
end

* OUTPUT CHANGES
* each output just before an edge against the same output 20 us after it
let worst = 0
let edges = vector(2)
let edges[0] = trise
let edges[1] = tfall
let index = 0
foreach edge rise fall
  let tbefore = edges[index] - 100e-9
  let tafter = edges[index] + settle
  let index = index + 1
  foreach out 1 2 3 4 5
    set name = iout{$out}
    if $out = 5
      set name = iref
    end
    let before = -1
    let after = -1
    meas tran before find i(vr{$out}) at=$&tbefore
    meas tran after find i(vr{$out}) at=$&tafter
    if before < 10e-6
      echo "no chip-wire figures: output $out read $&before A before the $edge edge"
      quit 1
    end
    if after < 0
      echo "no chip-wire figures: output $out unread 20 us after the $edge edge"
      quit 1
    end
    let change = 100 * abs(after / before - 1)
    echo "{$edge}_{$name}_change_pct = $&change"

    * largest excursion on the way, printed for the record only
    let highest = -1
    let lowest = -1
    meas tran highest max i(vr{$out}) from=$&tbefore to=$&tafter
    meas tran lowest min i(vr{$out}) from=$&tbefore to=$&tafter
    if lowest < 0
      echo "no chip-wire figures: output $out has no extremes after the $edge edge"
      quit 1
    end
    let swing = 100 * max(abs(highest / before - 1), abs(lowest / before - 1))
    echo "{$edge}_{$name}_peak_pct = $&swing"
    if change > worst
      let worst = change
    end
  end
end
echo "iout_change_pct = $&worst"
.endc
