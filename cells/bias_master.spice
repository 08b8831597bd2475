.subckt bias_master VDD VCP VGM

* MASTER UNITS
* two slave units at 5 uA each carry the 10 uA of the master sink
* [gmid pfet_01v8 tt L=6, 62.5 nA/um: gm/ID 14.1, VDSAT 0.10 V, VSG 1.12 V; ss -20 C: VSG 1.20 V]
XMU1 nmu VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMU2 nmu VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* CASCODE
* at the slave cascode density
XMUC1 VGM VCP nmu VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMUC2 VGM VCP nmu VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends bias_master
