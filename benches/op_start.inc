* OPERATING POINT START
* In ngspice's HSPICE mode, and with RF made noisy, an .op can land on a false solution with VGF
* and VGM volts apart, held by the kit's res_xhigh_po body expression, or overflow that
* expression on its way. Every mirror gate and both ends of RF therefore start near their typical
* value, from which the first Newton pass converges. Each bench still refuses a point where VGF
* and VGM differ, since no dc current flows in RF
.nodeset v(xdut.vbn)=0.43 v(xdut.xcore.vnc)=0.66 v(vbp)={vdd-0.68} v(xdut.vcp)={vdd-0.79}
+ v(xdut.vgm)={vdd-1.1} v(xdut.vgf)={vdd-1.1} v(xdut.byp)=0 v(xdut.bypb)={vdd}
* bias_iref's NMOS side near its typical values too, since a mismatch sample at ss once ended in
* the transient fallback with the bypass still closed. A braced value on a node inside XIREF fails
* to parse in ngspice here, so its PMOS side is left to the solver
.nodeset v(xdut.xiref.sum)=0.57 v(xdut.xiref.vnb)=0.80 v(xdut.xiref.ve)=0.69 v(vx)=0.69
