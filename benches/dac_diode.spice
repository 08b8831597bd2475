* Stand-in for one channel's DAC reference diode until the threshold DACs are built: five units of
* the DAC's planned unit (nfet_01v8 W=1 L=16, 0.25 uA each at 1.25 uA), diode-connected
.subckt dac_diode D VSS
XU1 D D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2 D D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3 D D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4 D D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5 D D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_diode
