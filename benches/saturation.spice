Saturation margin of every bias device

* start the filter nodes near their operating point, because a Newton pass from zero overflows
* the RF body expression at some corners and ngspice reports an error
.nodeset v(xdut.vgm)={vdd-1.1} v(xdut.vgf)={vdd-1.1}

* SUPPLY
VSUP vsrc 0 {vdd}
RSUP vsrc VDD 10

* GENERATOR AND REPLICA LOADS
.include loaded_generator.inc

* Left out, since they sit in triode or off by design and carry no bias current that a channel sees:
*   xstart.xpu1 to xpu4  weak pull-up stack, triode
*   xstart.xsn           sense, holds nsn near ground in triode
*   xstart.xib, xic      injectors, off
*   xstart.xrd, xrs      ready detector, xrd pulls nrdy high in triode against the xrs sink
*   xstart.xnp, xnn      boost drive inverter, rail to rail
*   xstart.xbs           boost switch, off once ready, so xbc1 and xbc2 below it sit at zero VDS
*   xstart.xbc1, xbc2    boost sink, triode at zero current
*   xstart.xhp, xhn      hold switch pair, one in triode and one off
*   xstart.xhs           hold sink, triode once the hold capacitor is discharged
*   xstart.xdp1 to xdn2  bypass drive inverters, rail to rail
*   xfilter.xsn, xsp     bypass transmission gate, off
* The replica devices are bench loads. Their margins are printed as replica_margin_mv.

.control
* DEVICES JUDGED
set nfet_lvt = ( xcore.xm1_1 xcore.xm1_2 xcore.xm1_3 xcore.xm1_4 xcore.xm1_5 xcore.xm1_6 )
set nfet_lvt = ( $nfet_lvt xcore.xm1_7 xcore.xm1_8 )
set nfet_lvt = ( $nfet_lvt xcore.xm2_1 xcore.xm2_2 xcore.xm2_3 xcore.xm2_4 xcore.xm2_5 xcore.xm2_6 )
set nfet_lvt = ( $nfet_lvt xcore.xm2_7 xcore.xm2_8 xcore.xm2_9 xcore.xm2_10 xcore.xm2_11 )
set nfet_lvt = ( $nfet_lvt xcore.xm2_12 xcore.xm2_13 xcore.xm2_14 xcore.xm2_15 xcore.xm2_16 )
set nfet_lvt = ( $nfet_lvt xcore.xm2_17 xcore.xm2_18 xcore.xm2_19 xcore.xm2_20 xcore.xm2_21 )
set nfet_lvt = ( $nfet_lvt xcore.xm2_22 xcore.xm2_23 xcore.xm2_24 xcore.xm2_25 xcore.xm2_26 )
set nfet_lvt = ( $nfet_lvt xcore.xm2_27 xcore.xm2_28 xcore.xm2_29 xcore.xm2_30 xcore.xm2_31 )
set nfet_lvt = ( $nfet_lvt xcore.xm2_32 )
set nfet_lvt = ( $nfet_lvt xcore.xm1c1 xcore.xm1c2 xcore.xm2c1 xcore.xm2c2 xcore.xmcn xcore.xmnd )
set nfet_lvt = ( $nfet_lvt xmaster.xms1 xmaster.xms2 xmaster.xms3 xmaster.xms4 )
set nfet_lvt = ( $nfet_lvt xmaster.xms5 xmaster.xms6 xmaster.xms7 xmaster.xms8 )
set nfet_lvt = ( $nfet_lvt xmaster.xmsc1 xmaster.xmsc2 )

set pfet_lvt = ( xcore.xm3_1 xcore.xm3_2 xcore.xm3_3 xcore.xm3_4 )
set pfet_lvt = ( $pfet_lvt xcore.xm4_1 xcore.xm4_2 xcore.xm4_3 xcore.xm4_4 )
set pfet_lvt = ( $pfet_lvt xcore.xm3c xcore.xm4c xcore.xmcp xcore.xmnp xmaster.xmuc )
set pfet_lvt = ( $pfet_lvt xs1.xc xs2.xc xs3.xc xs4.xc )

set pfet = ( xmaster.xmu )
set pfet = ( $pfet xs1.xu1 xs1.xu2 xs1.xu3 xs1.xu4 xs2.xu1 xs2.xu2 xs2.xu3 xs2.xu4 )
set pfet = ( $pfet xs3.xu1 xs3.xu2 xs3.xu3 xs3.xu4 xs4.xu1 xs4.xu2 xs4.xu3 xs4.xu4 )

* OPERATING POINT
* a false solution, with the RF nodes hundreds of volts apart, prints no figures
op
let filter_gap = abs(v(xdut.vgf) - v(xdut.vgm))
if filter_gap < 1e-3

  * MARGINS
  * BSIM4 gives vds and vdsat in the device's own polarity, so VDS - VDSAT reads the same way for
  * both types. Its vdsat is a strong-inversion figure and is used as the model gives it
  foreach device $nfet_lvt
    let vds_mv = 1000 * @m.xdut.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]
    let vdsat_mv = 1000 * @m.xdut.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let margin = vds_mv - vdsat_mv
    echo "device $device nfet_01v8_lvt vds_mv $&vds_mv vdsat_mv $&vdsat_mv"
    echo "margin_mv = $&margin"
  end

  foreach device $pfet_lvt
    let vds_mv = 1000 * @m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]
    let vdsat_mv = 1000 * @m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let margin = vds_mv - vdsat_mv
    echo "device $device pfet_01v8_lvt vds_mv $&vds_mv vdsat_mv $&vdsat_mv"
    echo "margin_mv = $&margin"
  end

  foreach device $pfet
    let vds_mv = 1000 * @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds]
    let vdsat_mv = 1000 * @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
    let margin = vds_mv - vdsat_mv
    echo "device $device pfet_01v8 vds_mv $&vds_mv vdsat_mv $&vdsat_mv"
    echo "margin_mv = $&margin"
  end

  * REPLICA LOADS
  * printed apart from the generator's margins, since the replicas stand for the channels' pairs
  foreach replica xr1 xr2 xr3 xr4
    let margin = 1000 * (@m.{$replica}.xp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.{$replica}.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    echo "replica {$replica}.xp pfet_01v8_lvt"
    echo "replica_margin_mv = $&margin"
    let margin = 1000 * (@m.{$replica}.xn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.{$replica}.xn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    echo "replica {$replica}.xn nfet_01v8_lvt"
    echo "replica_margin_mv = $&margin"
  end
else
  echo "no saturation figures: a false operating point, VGF - VGM = $&filter_gap V"
end
.endc
