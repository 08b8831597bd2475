.subckt bias_startup VDD VSS VBN VBP VCP VGF BYP BYPB

* SENSE
* weak pull-up of 0.1 to 0.4 uA over supply, four series devices, since one 20 um pfet_01v8 has no
* valid ss model. The sense holds nsn under 0.1 V against it at every corner
XPU1 nsn VSS npu1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPU2 npu1 VSS npu2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPU3 npu2 VSS npu3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPU4 npu3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN nsn VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* INJECTOR
* regular-Vt NMOS, fully off once the sense holds nsn near ground
XIB VBP nsn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIC VCP nsn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* READY DETECTOR
* quarter of a slave unit against one M1 unit (0.625 uA), so ready means the slaves are past half current
XRD nrdy VGF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XRS nrdy VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* BOOST
* about 10 uA more out of VGF until ready, to fill CF and the slave gates in time
XNP nrb nrdy VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNN nrb nrdy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBS VGF nrb nbs VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBC1 nbs VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XBC2 nbs VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* HOLD
* 0.2 pF discharged by about 60 nA from VBN, near 3 us, five times C over gm of the master
XHP nhd nrdy VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHN nhd nrdy nhs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHS nhs VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCH nhd VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* BYPASS DRIVE
* long first inverter to limit crowbar current while nhd ramps slowly
XDP1 BYPB nhd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDN1 BYPB nhd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP2 BYP BYPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN2 BYP BYPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bias_startup
