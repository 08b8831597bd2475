.subckt bias_master VDD VSS VBN VNC VCP VGM

* SINK
* eight M1 units, same type, length and density, so the copy holds over corners
XMS1 nms VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS2 nms VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS3 nms VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS4 nms VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS5 nms VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS6 nms VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS7 nms VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS8 nms VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSC1 VGM VNC nms VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSC2 VGM VNC nms VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MASTER UNIT
* the slave unit itself, and a cascode at the slave cascode density
* [gmid pfet_01v8 tt L=4, 62.5 nA/um: gm/ID 15, VDSAT 0.09 V, VSG 1.09 V; ss -20 C: VSG 1.18 V]
XMU nmu VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMUC VGM VCP nmu VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends bias_master
